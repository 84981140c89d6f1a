# the committed switch with the selects of V1 and V2 swapped, as the fault swapped_select makes it
kit = "sky130A"

[selector]
w = 0.84
l = 0.35

[gates]
V1 = "S2B"
V2 = "S1B"
V3 = "S3B"
V4 = "S4B"
