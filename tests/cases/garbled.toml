# unterminated table header and a bare word
kit = "sky130A"

[pd
w = 0.55
l = 0.15 um
