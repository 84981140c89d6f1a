# A pull-up 10 nm narrower than the committed cell's and a pull-down 5 nm wider, so the
# footprint is 0.02 um2 smaller and the read margin about the same
kit = "sky130A"

[pd]
w = 0.55
l = 0.15

[pg]
w = 0.42
l = 0.175

[pu]
w = 0.42
l = 0.21
