* Two plots in one binary raw file, for the raw file reader tests.
* The output is named .rawdata because the repository ignores .raw files.
v1 in 0 1
r1 in out 1k
r2 out 0 3k
.control
set filetype=binary
set appendwrite
save v(in) v(out) i(v1)
dc v1 0 2 0.5
write divider.rawdata
destroy all
alter v1 dc = 1.5
op
write divider.rawdata
quit
.endc
.end
