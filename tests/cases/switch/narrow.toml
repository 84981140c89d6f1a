# selector width one grid step under the least
kit = "sky130A"

[selector]
w = 0.415
l = 0.35

[gates]
V1 = "S1B"
V2 = "S2B"
V3 = "S3B"
V4 = "S4B"
