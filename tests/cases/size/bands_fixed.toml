# Guard bands written for the short studies of tests/test_size.py, so that they do not move
# with design/guard_bands.toml: the first-pass cell's bands of 2026-12-24, with read_snm_levels
# at 60 mV.

[band]
read_snm = 87.7
write_trip = 133.1
hold_snm = 67.1
read_snm_levels = 60.0
write_trip_levels = 161.4
