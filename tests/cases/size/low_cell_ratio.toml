# Pass gate wider than the pull-down (cell ratio 0.76), under the least cell ratio
kit = "sky130A"

[pd]
w = 0.42
l = 0.15

[pg]
w = 0.55
l = 0.15

[pu]
w = 0.42
l = 0.15
