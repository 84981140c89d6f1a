# S1B on both V1 and V2, so S2B drives nothing
kit = "sky130A"

[selector]
w = 0.84
l = 0.35

[gates]
V1 = "S1B"
V2 = "S1B"
V3 = "S3B"
V4 = "S4B"
