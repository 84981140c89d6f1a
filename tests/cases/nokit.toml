# made-up kit name
kit = "nokit"

[pd]
w = 0.55
l = 0.15

[pg]
w = 0.42
l = 0.15

[pu]
w = 0.42
l = 0.15
