* thoram_column16 read energy: the far cell read for sense_ps, and the precharge after it
* written by `python3 -m thoram.study.energy` from thoram/study/energy.py; do not edit
Xcol bl blb vddc wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss thoram_column16

Vvdd vdd 0 {vdd}
Vvddc vddc 0 {vddc}
Vvss vss 0 0
* precharge supply, on the two precharge sources only
Vvpre vpre 0 {vdd}

* periphery at the WL0 end of the column, the precharge n-well on vdd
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

* precharge driver, loaded by the gates of the other columns of the row
XDprecharge_n_N1 precharge_n_1 precharge_n_in 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XDprecharge_n_P1 precharge_n_1 precharge_n_in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XDprecharge_n_N2 precharge_n precharge_n_1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15
XDprecharge_n_P2 precharge_n precharge_n_1 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15
XPROWBL vdd precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=31 L=0.15
XPROWBLB vdd precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=31 L=0.15
XPROWEQ vdd precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=15.5 L=0.15

* wordline drivers, each wordline loaded by the other 31 cells of its row
XDwl0_N1 wl0_1 wl0_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl0_P1 wl0_1 wl0_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl0_N2 wl0 wl0_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl0_P2 wl0 wl0_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL0 wl0 0 70.835f
XDwl1_N1 wl1_1 wl1_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl1_P1 wl1_1 wl1_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl1_N2 wl1 wl1_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl1_P2 wl1 wl1_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL1 wl1 0 70.835f
XDwl2_N1 wl2_1 wl2_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl2_P1 wl2_1 wl2_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl2_N2 wl2 wl2_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl2_P2 wl2 wl2_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL2 wl2 0 70.835f
XDwl3_N1 wl3_1 wl3_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl3_P1 wl3_1 wl3_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl3_N2 wl3 wl3_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl3_P2 wl3 wl3_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL3 wl3 0 70.835f
XDwl4_N1 wl4_1 wl4_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl4_P1 wl4_1 wl4_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl4_N2 wl4 wl4_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl4_P2 wl4 wl4_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL4 wl4 0 70.835f
XDwl5_N1 wl5_1 wl5_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl5_P1 wl5_1 wl5_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl5_N2 wl5 wl5_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl5_P2 wl5 wl5_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL5 wl5 0 70.835f
XDwl6_N1 wl6_1 wl6_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl6_P1 wl6_1 wl6_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl6_N2 wl6 wl6_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl6_P2 wl6 wl6_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL6 wl6 0 70.835f
XDwl7_N1 wl7_1 wl7_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl7_P1 wl7_1 wl7_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl7_N2 wl7 wl7_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl7_P2 wl7 wl7_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL7 wl7 0 70.835f
XDwl8_N1 wl8_1 wl8_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl8_P1 wl8_1 wl8_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl8_N2 wl8 wl8_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl8_P2 wl8 wl8_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL8 wl8 0 70.835f
XDwl9_N1 wl9_1 wl9_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl9_P1 wl9_1 wl9_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl9_N2 wl9 wl9_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl9_P2 wl9 wl9_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL9 wl9 0 70.835f
XDwl10_N1 wl10_1 wl10_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl10_P1 wl10_1 wl10_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl10_N2 wl10 wl10_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl10_P2 wl10 wl10_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL10 wl10 0 70.835f
XDwl11_N1 wl11_1 wl11_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl11_P1 wl11_1 wl11_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl11_N2 wl11 wl11_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl11_P2 wl11 wl11_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL11 wl11 0 70.835f
XDwl12_N1 wl12_1 wl12_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl12_P1 wl12_1 wl12_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl12_N2 wl12 wl12_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl12_P2 wl12 wl12_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL12 wl12 0 70.835f
XDwl13_N1 wl13_1 wl13_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl13_P1 wl13_1 wl13_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl13_N2 wl13 wl13_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl13_P2 wl13 wl13_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL13 wl13 0 70.835f
XDwl14_N1 wl14_1 wl14_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl14_P1 wl14_1 wl14_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl14_N2 wl14 wl14_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl14_P2 wl14 wl14_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL14 wl14 0 70.835f
XDwl15_N1 wl15_1 wl15_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl15_P1 wl15_1 wl15_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl15_N2 wl15 wl15_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl15_P2 wl15 wl15_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
CWL15 wl15 0 70.835f

* stimulus: a 0 written into cell 15, a cycle with the precharge on, one without a read and the read
Vprecharge_n_in precharge_n_in 0 PWL(
+ 0n 0 1n 0 1.1n {vdd} 2.3n {vdd}
+ 2.4n 0 7n 0 7.1n {vdd} 8n {vdd}
+ 8.1n 0 11n 0 11.1n {vdd} 12n {vdd}
+ 12.1n 0)
Vwrite_zero write_zero 0 PWL(
+ 0n 0 1.1n 0 1.2n {vdd} 2.2n {vdd}
+ 2.3n 0)
Vwl15_in wl15_in 0 PWL(
+ 0n 0 1.3n 0 1.4n {vdd} 2n {vdd}
+ 2.1n 0 11.3n 0 11.32n {vdd} {(11300 + sense_ps + skew_ps) * 1e-12} {vdd}
+ {(11320 + sense_ps + skew_ps) * 1e-12} 0)
Vwl0_in wl0_in 0 0
Vwl1_in wl1_in 0 0
Vwl2_in wl2_in 0 0
Vwl3_in wl3_in 0 0
Vwl4_in wl4_in 0 0
Vwl5_in wl5_in 0 0
Vwl6_in wl6_in 0 0
Vwl7_in wl7_in 0 0
Vwl8_in wl8_in 0 0
Vwl9_in wl9_in 0 0
Vwl10_in wl10_in 0 0
Vwl11_in wl11_in 0 0
Vwl12_in wl12_in 0 0
Vwl13_in wl13_in 0 0
Vwl14_in wl14_in 0 0
Vwrite_one write_one 0 0
Vsense_enable sense_enable 0 0

.control
set num_threads=1
tran 2p 15n
wrdata energy.txt v(bl) v(blb) v(wl15) i(vvpre)
.endc
.end
