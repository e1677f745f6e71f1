# The first of two files that include each other
include = "tests/cases/bias/loop_second.toml"
