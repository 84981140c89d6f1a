# Made-up band file of the case's cell for the datasheet's spread at the supply levels, in the
# layout that `thoram bands` writes; the figures are invented, with the least sample of
# read_snm_levels at sf and 1.656 V under its limit.

[band]
read_snm = 87.7
write_trip = 133.1
hold_snm = 0.0
read_snm_levels = 0.0
write_trip_levels = 0.0

[run]
command = "thoram bands"
date = "2026-12-25"
cell = "design/thoram_bitcell.toml"
sizes = "PD 0.65/0.15, PG 0.42/0.15, PU 0.42/0.25"
samples = 40
mismatch_rows = ["read_snm", "write_trip"]
spread_corners = ["tt", "sf", "fs"]

[[spread]]
row = "read_snm_levels"
run = "read sf vddc=1.656"
nominal = 210.5
mean = 200.25
sigma = 30.5
least = 110.75
mean_less_3_sigma = 108.75

[[spread]]
row = "write_trip_levels"
run = "write fs vddc=1.944"
nominal = 650.0
mean = 640.0
sigma = 50.0
least = 520.0
mean_less_3_sigma = 490.0
