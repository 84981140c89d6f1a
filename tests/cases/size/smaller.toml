# A narrower pull-down and shorter pull-up than the committed cell's
kit = "sky130A"

[pd]
w = 0.6
l = 0.15

[pg]
w = 0.42
l = 0.15

[pu]
w = 0.42
l = 0.2
