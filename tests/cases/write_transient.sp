* thoram_bitcell transient write with the bitline held at {blhold}
Xdut bl bitline_high wl vddc 0 thoram_bitcell

Vhigh bitline_high 0 {vdd}
Vvddc vddc 0 {vddc}
Vbl bl 0 {blhold}
Vwl wl 0 pwl(0 0 1n 0 1.1n {vdd})

.ic v(xdut.q)={vddc} v(xdut.qb)=0

.control
set num_threads=1
tran 10p 40n uic
wrdata write_transient.txt v(xdut.q) v(xdut.qb)
.endc
.end
