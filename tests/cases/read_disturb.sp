* thoram_bitcell read disturb: operating point with Q holding 0 under an open wordline
Xdut bl blb wl vddc 0 thoram_bitcell

Vwl wl 0 {vdd}
Vbl bl 0 {vdd}
Vblb blb 0 {vdd}
Vvddc vddc 0 {vddc}

.nodeset v(xdut.q)=0 v(xdut.qb)={vddc}

.control
set num_threads=1
op
echo "q = $&v(xdut.q)"
echo "qb = $&v(xdut.qb)"
.endc
.end
