# Device primitives of the core layout, drawn alone
# Run it with --only drc,lvs: the test cell has no specification rows.
kind = "analog"
kit = "sky130"

[[cell]]
name = "layout_primitives"
layout = "build/layout/layout_primitives.gds"
schematic = "tests/cases/layout_primitives.spice"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = -40
res = "low"
cap = "low"
