# Ground strip extraction (scratch configuration for the known-answer case)
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[library]
cells = ["ground_strip"]
schematic = "tests/cases/{cell}.spice"
layout = "build/cases/{cell}.gds"
parasitics = "rc"
