* thoram_bitcell write trip
* xw1 holds 1 on Q and has BL swept down, xw2 holds 1 on QB and has BLB swept down,
* both from the same source so one DC sweep gives both sides
Xw1 sweep bitline_high wl vddc 0 thoram_bitcell
Xw2 bitline_high sweep wl vddc 0 thoram_bitcell

Vwl wl 0 {vdd}
Vhigh bitline_high 0 {vdd}
Vvddc vddc 0 {vddc}
Vsweep sweep 0 {vdd}

.nodeset v(xw1.q)={vddc} v(xw1.qb)=0 v(xw2.qb)={vddc} v(xw2.q)=0

.csparam sweep_top={vdd}

.control
set num_threads=1
dc Vsweep $&sweep_top 0 -1m
wrdata write.txt v(xw1.q) v(xw1.qb) v(xw2.qb) v(xw2.q) v(vddc)
.endc
.end
