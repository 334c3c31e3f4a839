# Test configuration: the leak bench with its .nodeset lines taken out, written by
# tests/test_leak.tcl to build/leak_no_nodeset.sp. Without the latched start the
# stages settle balanced, and the bench must print no ileak_na.
include = "signoff/kahtra.limits.toml"

[library]
cells = ["kahtra_fbr", "kahtra_rosc", "kahtra_tmux", "kahtra_clkgen", "kahtra_cp_stage"]
schematic = ["build/{cell}.spice"]

[spice]
options = "method=gear reltol=1e-4"

[[bench]]
name = "leak"
deck = "build/leak_no_nodeset.sp"
