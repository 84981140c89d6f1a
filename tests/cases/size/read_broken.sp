* thoram_bitcell read bench with an unknown node in the sweep, so ngspice fails
Xdut bl blb wl vddc 0 thoram_bitcell
Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vvddc vddc 0 {vddc}
.control
set num_threads=1
dc Vnothere 0 1 1m
wrdata forced_q.txt v(xdut.q)
.endc
.end
