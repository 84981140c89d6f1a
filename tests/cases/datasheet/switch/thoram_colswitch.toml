# Selectors of thoram_colswitch, sized together against rail leakage at fs and 125 C and
# settling at ss and sf; the layout and the schematic netlist are both made from this file
kit = "sky130A"

[selector]
w = 0.84
l = 0.35

# the select that drives the gate of each rail's selector
[gates]
V1 = "S1B"
V2 = "S2B"
V3 = "S3B"
V4 = "S4B"
