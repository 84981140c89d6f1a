# Every W and L at the greatest of the generator's range
kit = "sky130A"

[pd]
w = 1.2
l = 0.3

[pg]
w = 0.8
l = 0.3

[pu]
w = 0.7
l = 0.4
