# selector width between two 5 nm grid points
kit = "sky130A"

[selector]
w = 0.842
l = 0.35

[gates]
V1 = "S1B"
V2 = "S2B"
V3 = "S3B"
V4 = "S4B"
