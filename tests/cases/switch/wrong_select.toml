# V3 on a select that does not exist
kit = "sky130A"

[selector]
w = 0.84
l = 0.35

[gates]
V1 = "S1B"
V2 = "S2B"
V3 = "S5B"
V4 = "S4B"
