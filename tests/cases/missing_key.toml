# [pg] has no width
kit = "sky130A"

[pd]
w = 0.55
l = 0.15

[pg]
l = 0.15

[pu]
w = 0.42
l = 0.15
