# the selector table is cut off after its header
kit = "sky130A"

[selector]
w = 
l = 0.35

[gates]
V1 = "S1B"
V2 = "S2B"
V3 = "S3B"
V4 = "S4B"
