# The pick of the footprint search with the first-pass bands (2026-12-25), committed until the
# band iteration; the short studies of tests/test_size.py start from it so that under_pick.toml
# stays under their start whatever the committed cell is.
kit = "sky130A"

[pd]
w = 0.515
l = 0.15

[pg]
w = 0.42
l = 0.175

[pu]
w = 0.42
l = 0.175
