# A limits file whose only row is a stretch row, so a study has nothing to hold
kind = "analog"
kit = "sky130"

# Process corners at the nominal supply and room temperature
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddc = 1.8}

[[corner]]
name = "ss"
process = "ss"
vdd = 1.8
temp = 27
params = {vddc = 1.8}

[[corner]]
name = "ff"
process = "ff"
vdd = 1.8
temp = 27
params = {vddc = 1.8}

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27
params = {vddc = 1.8}

[[corner]]
name = "fs"
process = "fs"
vdd = 1.8
temp = 27
params = {vddc = 1.8}

[[spec]]
name = "leakage"
figure = "leakage.cell_pa"
max = 100
unit = "pA"
stretch = true
about = "hold current, worst stored value"
