# The committed limits with a kit that is not on this machine
kind = "analog"
kit = "nokit"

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

# Binding rows
[[spec]]
name = "read_snm"
figure = "read.snm_mv"
min = 120
unit = "mV"
about = "read static noise margin from the butterfly curves, wordline and both bitlines at the supply"

[[spec]]
name = "write_trip"
figure = "write.trip_mv"
min = 300
unit = "mV"
about = "bitline voltage at which the stored one flips, bitline swept down from the supply, wordline at the supply"

[[spec]]
name = "hold_snm"
figure = "hold.snm_mv"
min = 150
unit = "mV"
about = "hold static noise margin from the butterfly curves, wordline low, cell supply 1.0 V"
at = {vddc = 1.0}

[[spec]]
name = "bitline_split"
figure = "column.split_mv"
min = 100
unit = "mV"
about = "bitline differential 2 ns after the wordline's 50% rise, read on the 16-cell column with the other cells holding the opposite value"
cell = "thoram_column16"

[[spec]]
name = "pattern_errors"
figure = "column.pattern_errors"
max = 0
about = "cells of the 16-cell column that read back wrong after each is written with 0 and with 1 at transistor level"
cell = "thoram_column16"

[[spec]]
name = "pattern_checks"
figure = "column.pattern_checks"
min = 32
about = "read-back comparisons made by the pattern test: every cell of the column, both values"
cell = "thoram_column16"

[[spec]]
name = "area"
figure = "thoram_bitcell.area_um2"
max = 12
unit = "um2"
about = "drawn cell area under the ordinary logic rules"

# The cell must also work at the lowest and highest column supply levels (1.656 V and 1.944 V),
# with the wordline and precharge at 1.8 V.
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
name = "pattern_errors_levels"
figure = "column.pattern_errors"
max = 0
about = "the column's write-and-read pattern at the lowest and highest cell supply levels"
cell = "thoram_column16"
at = {vddc = [1.656, 1.944]}

# Stretch rows
[[spec]]
name = "leakage"
figure = "leakage.cell_pa"
max = 100
unit = "pA"
stretch = true
about = "current from every supply and both precharged bitlines in hold, wordline low, worst stored value"

[[spec]]
name = "read_snm_mc"
figure = "read.snm_mv"
min = 120
unit = "mV"
samples = 40
stretch = true
corners = ["tt", "sf"]
reason = "mismatch is sampled at the typical corner and at the corner with the lowest read margin"
about = "least read static noise margin over 40 fixed-seed mismatch samples"
