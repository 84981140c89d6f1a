* thoram_bitcell read current into BL, Q at 0, WL and both bitlines at the supply
Xcell bl blb wl vddc 0 thoram_bitcell

Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vvddc vddc 0 {vddc}

.nodeset v(xcell.q)=0 v(xcell.qb)={vddc}

.control
set num_threads=1
op
let current = -i(vbl)
let lead = v(xcell.qb) - v(xcell.q)
wrdata read_current.txt current lead
.endc
.end
