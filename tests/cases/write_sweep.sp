* thoram_bitcell write of a stored 1 on Q, BL swept down from the supply
Xdut bl blb wl vddc 0 thoram_bitcell

Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vvddc vddc 0 {vddc}

.nodeset v(xdut.q)={vddc} v(xdut.qb)=0

.csparam sweep_top={vdd}

.control
set num_threads=1
dc Vbl $&sweep_top 0 -1m
wrdata write.txt v(xdut.q) v(xdut.qb)
.endc
.end
