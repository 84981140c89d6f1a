# no [gates] table
kit = "sky130A"

[selector]
w = 0.84
l = 0.35
