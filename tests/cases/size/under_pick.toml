# A pull-down 15 nm narrower than the committed cell's, so the footprint is 0.06 um2 smaller;
# it misses the read at sf and VDDC 1.656 V with the committed band and holds it with a band of
# 60 mV, as the short TPE study of tests/test_size.py uses
kit = "sky130A"

[pd]
w = 0.5
l = 0.15

[pg]
w = 0.42
l = 0.175

[pu]
w = 0.42
l = 0.175
