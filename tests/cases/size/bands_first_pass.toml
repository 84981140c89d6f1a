# The guard bands that `thoram bands` took from the first-pass cell on 2026-12-24, written
# here for the short footprint search of tests/test_size.py, so that its pick does not move
# with design/guard_bands.toml.

[band]
read_snm = 87.7
write_trip = 133.1
hold_snm = 67.1
read_snm_levels = 90.9
write_trip_levels = 161.4
