# pull-down 0.40 um wide, under the least model bin
kit = "sky130A"

[pd]
w = 0.40
l = 0.15

[pg]
w = 0.42
l = 0.15

[pu]
w = 0.42
l = 0.15
