# selector length one grid step over the greatest
kit = "sky130A"

[selector]
w = 0.84
l = 1.005

[gates]
V1 = "S1B"
V2 = "S2B"
V3 = "S3B"
V4 = "S4B"
