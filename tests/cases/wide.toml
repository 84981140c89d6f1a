# sizes unlike the committed ones, so a netlist test sees them change
kit = "sky130A"

[pd]
w = 0.84
l = 0.18

[pg]
w = 0.5
l = 0.15

[pu]
w = 0.42
l = 0.2
