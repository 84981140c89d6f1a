* thoram_bitcell hold leakage
* xone holds 1 on Q and xzero holds 0, each with its own supply and bitline sources
Xone bl_one blb_one wl vddc_one 0 thoram_bitcell
Xzero bl_zero blb_zero wl vddc_zero 0 thoram_bitcell

Vwl wl 0 0
Vbl_one bl_one 0 {vdd}
Vblb_one blb_one 0 {vdd}
Vvddc_one vddc_one 0 {vddc}
Vbl_zero bl_zero 0 {vdd}
Vblb_zero blb_zero 0 {vdd}
Vvddc_zero vddc_zero 0 {vddc}

.nodeset v(xone.q)={vddc} v(xone.qb)=0 v(xzero.q)=0 v(xzero.qb)={vddc}

.control
set num_threads=1
op
* currents drawn from the sources, one row for each stored value
let one = -(i(vvddc_one) + i(vbl_one) + i(vblb_one))
let zero = -(i(vvddc_zero) + i(vbl_zero) + i(vblb_zero))
let q_one = v(xone.q) - v(xone.qb)
let q_zero = v(xzero.q) - v(xzero.qb)
let supply = v(vddc_one)
wrdata leakage.txt q_one one q_zero zero supply
.endc
.end
