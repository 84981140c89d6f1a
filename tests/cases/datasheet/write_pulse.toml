# Written by `thoram pulse` (`make write-pulse`) from runs of benches/write_pulse.sp on the extracted cell. Do not edit, run `make write-pulse` again.
generator = "thoram pulse"
command = "make write-pulse"
deck = "benches/write_pulse.sp"
netlist = "build/extracted/thoram_bitcell.spice"
netlist_sha256 = "eef7f9f14888e8ff2dd778fb233cc037b27ec27429b1d72eb2c2c0a0d5cabde8"
vdd = 1.8
temp = 27
edge_ps = 20
steps = 8
write_time_width_ps = 500
corners = ["tt", "ss", "ff", "sf", "fs"]
vddc_levels = [1.656, 1.728, 1.8, 1.944]
# the worst condition, the first in the order of the tables below on a tie
least_pulse_ps = 61
corner = "sf"
vddc = 1.728
side = "one"

[[condition]]
corner = "tt"
vddc = 1.656
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "tt"
vddc = 1.728
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "tt"
vddc = 1.8
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "tt"
vddc = 1.944
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "ss"
vddc = 1.656
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "ss"
vddc = 1.728
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "ss"
vddc = 1.8
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "ss"
vddc = 1.944
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "ff"
vddc = 1.656
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "ff"
vddc = 1.728
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "ff"
vddc = 1.8
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "ff"
vddc = 1.944
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "sf"
vddc = 1.656
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "sf"
vddc = 1.728
least_pulse_ps = 61
side = "one"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 57
widths_ps = [56, 57, 58]
writes = [false, true, true]
write_time_ps = 51.5

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 61
widths_ps = [60, 61, 62]
writes = [false, true, true]
write_time_ps = 54.2

[[condition]]
corner = "sf"
vddc = 1.8
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "sf"
vddc = 1.944
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "fs"
vddc = 1.656
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "fs"
vddc = 1.728
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "fs"
vddc = 1.8
least_pulse_ps = 50
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 50
widths_ps = [49, 50, 51]
writes = [false, true, true]
write_time_ps = 45.0

[[condition]]
corner = "fs"
vddc = 1.944
least_pulse_ps = 61
side = "zero"

[condition.zero]
about = "Q from 1 to 0, BL pulled low"
least_pulse_ps = 61
widths_ps = [60, 61, 62]
writes = [false, true, true]
write_time_ps = 53.8

[condition.one]
about = "Q from 0 to 1, BLB pulled low"
least_pulse_ps = 58
widths_ps = [57, 58, 59]
writes = [false, true, true]
write_time_ps = 52.0
