# Narrow pull-downs only, which leaves out footprint_pick.toml (PD W 0.515 um)
[pd]
w = [0.42, 0.5]
