# Pull-down as narrow as the pass gate (cell ratio 1.0, inside the bounds); the read margin fails
kit = "sky130A"

[pd]
w = 0.42
l = 0.15

[pg]
w = 0.42
l = 0.15

[pu]
w = 0.42
l = 0.15
