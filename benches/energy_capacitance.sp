* thoram_column16 BL capacitance for the read energy check, every wordline low
* written by `python3 -m thoram.study.energy` from thoram/study/energy.py; do not edit
Xcol bl blb vddc 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vss thoram_column16

Vvdd vdd 0 {vdd}
Vvddc vddc 0 {vddc}
Vvss vss 0 0
Vvpre vpre 0 {vdd}
Vblb blb 0 {vdd}
Vbl bl 0 PWL(0 {vdd - 0.4} 1n {vdd - 0.4} 2n {vdd + 0.15} 3n {vdd + 0.15})

* periphery of benches/energy.sp as it stands in a read
Vprecharge_n precharge_n 0 {vdd}
Vwrite_zero write_zero 0 0
Vwrite_one write_one 0 0
Vsense_enable sense_enable 0 0
* precharge and equaliser, active low
XPBL bl precharge_n vpre vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPBLB blb precharge_n vpre vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPEQ bl precharge_n blb vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15

* write drivers, about five pass gates wide
XWBL bl write_zero 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XWBLB blb write_one 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15

* StrongARM sense amplifier, bitlines on the input gates only, sense_p high for a 1
XSTAIL sense_tail sense_enable 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSINL sense_left bl sense_tail 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSINR sense_right blb sense_tail 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNL sense_n sense_p sense_left 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNR sense_p sense_n sense_right 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSPL sense_n sense_p vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSPR sense_p sense_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSRN sense_n sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRP sense_p sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRL sense_left sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRR sense_right sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

.control
set num_threads=1
tran 5p 3n
wrdata energy_capacitance.txt v(bl) i(vbl)
.endc
.end
