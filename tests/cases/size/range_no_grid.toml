# A pull-down width range between two points of the 5 nm grid
[pd]
w = [0.421, 0.424]
