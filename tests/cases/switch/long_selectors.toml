# selectors at the greatest L, too long for the committed cell's width
kit = "sky130A"

[selector]
w = 0.84
l = 1.0

[gates]
V1 = "S1B"
V2 = "S2B"
V3 = "S3B"
V4 = "S4B"
