# pull-up width between two 5 nm grid points
kit = "sky130A"

[pd]
w = 0.55
l = 0.15

[pg]
w = 0.42
l = 0.15

[pu]
w = 0.452
l = 0.15
