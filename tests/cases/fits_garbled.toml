# fit table cut off and mangled
kit = "sky130A"
tolerance_sat = 0.1
tolerance_lin = 0.2

[tt.pd
device = "sky130_fd_pr__nfet_01v8"
w = 0.55
vt = 0.77 0.78
