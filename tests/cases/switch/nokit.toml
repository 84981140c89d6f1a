# made-up kit name
kit = "nokit"

[selector]
w = 0.84
l = 0.35

[gates]
V1 = "S1B"
V2 = "S2B"
V3 = "S3B"
V4 = "S4B"
