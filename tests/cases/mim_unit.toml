# one cap_mim_m3_1 unit from the kit's generator, drawn into the folder that dir names
kind = "analog"
kit = "sky130"

[vars]
dir = "build/mim_unit"

[library]
cells = ["mim_unit"]
layout = "$dir/{cell}.mag"
mag_path = ["$dir"]
schematic = "tests/cases/{cell}.spice"
parasitics = "c"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.62
temp = -40

[[corner]]
name = "ff"
process = "ff"
vdd = 1.98
temp = 105
