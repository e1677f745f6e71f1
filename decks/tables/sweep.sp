* otpole device table sweep: tables {tables}, worker {worker}
.lib {library} {process}
.option temp={temperature} reltol=1e-6 abstol=1e-15 vntol=1e-10

* Sweep sources, with every node voltage referred to the bulk at ground.
* The drain sits vds above the source, since the tables hold forward operation only.
* A PMOS sits on the mirrored nodes (suffix _m), so it sees bulk minus terminal voltages.
vg g 0 0
vs s 0 0
vds d s 0
eg g_m 0 g 0 -1
ed d_m 0 d 0 -1
es s_m 0 s 0 -1

* Overlap probes sweep the gate against source, drain and bulk at ground.
vov ov 0 0
eov ov_m 0 ov 0 -1

* Junction probes sweep gate, drain and source together against the bulk at ground.
vjn jn 0 0
ejn jn_m 0 jn 0 -1

{devices}
.control
set filetype=binary
set appendwrite
{commands}
quit
.endc
.end
