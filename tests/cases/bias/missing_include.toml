# An included file that does not exist
include = ["signoff/otpole.limits.toml", "tests/cases/bias/absent.limits.toml"]
