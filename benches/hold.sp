* thoram_bitcell hold butterfly
Xdut bl blb wl vddc 0 thoram_bitcell

Vwl wl 0 0
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vvddc vddc 0 {vddc}

* forcing sources
* alter swaps the two resistors between 1 mOhm and 1 TOhm, so only one node is forced at a time and the idle source leaks under 2 pA (about gmin)
Vforce_q force_q 0 0
Rforce_q force_q xdut.q 1m
Vforce_qb force_qb 0 0
Rforce_qb force_qb xdut.qb 1T

.csparam sweep_top={vddc}

.control
set num_threads=1

dc Vforce_q 0 $&sweep_top 1m
wrdata forced_q.txt v(xdut.q) v(xdut.qb)

alter rforce_q = 1T
alter rforce_qb = 1m
dc Vforce_qb 0 $&sweep_top 1m
wrdata forced_qb.txt v(xdut.qb) v(xdut.q)
.endc
.end
