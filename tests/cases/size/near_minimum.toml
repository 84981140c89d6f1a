# The near-minimum cell of the design review's finding DR-19, written for thoram: it holds
# every nominal row with a band for extraction alone, and its mismatch is far wider.
kit = "sky130A"

[pd]
w = 0.42
l = 0.15

[pg]
w = 0.42
l = 0.15

[pu]
w = 0.42
l = 0.20
