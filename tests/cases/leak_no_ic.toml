# Test configuration: the project's configuration plus the leak bench with its .ic
# lines taken out, written by tests/test_leak.tcl to build/leak_no_ic.sp. Without
# the latched start the stages settle balanced, and the bench must count them.
include = "signoff/kahtra.toml"

[[bench]]
name = "leak_no_ic"
deck = "build/leak_no_ic.sp"
