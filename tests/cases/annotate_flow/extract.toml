# Match and extraction of a made-up cell with no layout, which must fail
kind = "analog"
kit  = "sky130"
name = "extract"

[library]
cells      = ["made_up_top"]
layout     = "tests/cases/annotate_flow/{cell}.mag"
schematic  = "build/schematic/{cell}.spice"
parasitics = "c"
