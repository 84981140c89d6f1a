# Pull-down and pull-up larger than the committed cell's, so the footprint is larger
kit = "sky130A"

[pd]
w = 1.0
l = 0.15

[pg]
w = 0.42
l = 0.15

[pu]
w = 0.42
l = 0.3
