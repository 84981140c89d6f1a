# Cut-down specification for the datasheet tests: two corners and fewer rows than
# signoff/bitcell.limits.toml, with the same figures and units.

kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
params = {vddc = 1.8}

[[corner]]
name = "sf"
process = "sf"
vdd = 1.8
temp = 27
params = {vddc = 1.8}

[[spec]]
name = "read_snm"
figure = "read.snm_mv"
min = 120
unit = "mV"
about = "read static noise margin, wordline and both bitlines at the supply"

[[spec]]
name = "write_trip"
figure = "write.trip_mv"
min = 300
unit = "mV"
about = "bitline voltage at which the stored one flips"

[[spec]]
name = "hold_snm"
figure = "hold.snm_mv"
min = 150
unit = "mV"
about = "hold static noise margin, wordline low"
at = {vddc = 1.0}

[[spec]]
name = "area"
figure = "thoram_bitcell.area_um2"
max = 12
unit = "um2"
about = "drawn cell area"

[[spec]]
name = "read_snm_levels"
figure = "read.snm_mv"
min = 120
unit = "mV"
about = "read static noise margin at the lowest and highest cell supply levels"
at = {vddc = [1.656, 1.944]}

[[spec]]
name = "write_trip_levels"
figure = "write.trip_mv"
min = 300
unit = "mV"
about = "write trip at the lowest and highest cell supply levels"
at = {vddc = [1.656, 1.944]}

[[spec]]
name = "leakage"
figure = "leakage.cell_pa"
max = 100
unit = "pA"
stretch = true
about = "hold current, worst stored value"

[[spec]]
name = "read_snm_mc"
figure = "read.snm_mv"
min = 120
unit = "mV"
samples = 2
stretch = true
corners = ["sf"]
reason = "the corner with the lowest read margin"
about = "least read static noise margin over mismatch samples"
