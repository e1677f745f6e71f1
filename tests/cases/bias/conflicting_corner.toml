# The typical corner again, with a vdd other than the included file's
include = "signoff/otpole.limits.toml"

[[corner]]
name = "tt_025C_1v80"
vdd = 1.6
