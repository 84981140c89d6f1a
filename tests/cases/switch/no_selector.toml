# no [selector] table
kit = "sky130A"

[gates]
V1 = "S1B"
V2 = "S2B"
V3 = "S3B"
V4 = "S4B"
