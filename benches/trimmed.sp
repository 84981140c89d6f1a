* thoram_array16x4 write and read pattern
* written by `python3 -m thoram.array` from the schedule in thoram/array.py; do not edit
Xarray bl0 blb0 vddc0 bl1 blb1 vddc1 bl2 blb2 vddc2 bl3 blb3 vddc3 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vss level1 level2 level3 level4 vss level4 level4 level4 level4 vss level4 level4 level4 level4 vss level4 level4 level4 level4 vss thoram_array16x4

Vvdd vdd 0 {vdd}
Vvss vss 0 0
* level rails; the selects of column c tie S(1 + c mod 4)B low and the others to V4
Vlevel1 level1 0 {v1}
Vlevel2 level2 0 {v2}
Vlevel3 level3 0 {v3}
Vlevel4 level4 0 {v4}

* periphery at the lower edge, a column each
XPBL0 bl0 precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPBLB0 blb0 precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPEQ0 bl0 precharge_n blb0 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XWBL0 bl0 write_zero0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XWBLB0 blb0 write_one0 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSTAIL0 sense_tail0 sense_enable 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSINL0 sense_left0 bl0 sense_tail0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSINR0 sense_right0 blb0 sense_tail0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNL0 sense_n0 sense_p0 sense_left0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNR0 sense_p0 sense_n0 sense_right0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSPL0 sense_n0 sense_p0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSPR0 sense_p0 sense_n0 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSRN0 sense_n0 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRP0 sense_p0 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRL0 sense_left0 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRR0 sense_right0 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPBL1 bl1 precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPBLB1 blb1 precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPEQ1 bl1 precharge_n blb1 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XWBL1 bl1 write_zero1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XWBLB1 blb1 write_one1 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSTAIL1 sense_tail1 sense_enable 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSINL1 sense_left1 bl1 sense_tail1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSINR1 sense_right1 blb1 sense_tail1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNL1 sense_n1 sense_p1 sense_left1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNR1 sense_p1 sense_n1 sense_right1 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSPL1 sense_n1 sense_p1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSPR1 sense_p1 sense_n1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSRN1 sense_n1 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRP1 sense_p1 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRL1 sense_left1 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRR1 sense_right1 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPBL2 bl2 precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPBLB2 blb2 precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPEQ2 bl2 precharge_n blb2 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XWBL2 bl2 write_zero2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XWBLB2 blb2 write_one2 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSTAIL2 sense_tail2 sense_enable 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSINL2 sense_left2 bl2 sense_tail2 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSINR2 sense_right2 blb2 sense_tail2 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNL2 sense_n2 sense_p2 sense_left2 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNR2 sense_p2 sense_n2 sense_right2 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSPL2 sense_n2 sense_p2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSPR2 sense_p2 sense_n2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSRN2 sense_n2 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRP2 sense_p2 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRL2 sense_left2 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRR2 sense_right2 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XPBL3 bl3 precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPBLB3 blb3 precharge_n vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XPEQ3 bl3 precharge_n blb3 vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15
XWBL3 bl3 write_zero3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XWBLB3 blb3 write_one3 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSTAIL3 sense_tail3 sense_enable 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15
XSINL3 sense_left3 bl3 sense_tail3 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSINR3 sense_right3 blb3 sense_tail3 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNL3 sense_n3 sense_p3 sense_left3 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSNR3 sense_p3 sense_n3 sense_right3 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XSPL3 sense_n3 sense_p3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSPR3 sense_p3 sense_n3 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15
XSRN3 sense_n3 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRP3 sense_p3 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRL3 sense_left3 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15
XSRR3 sense_right3 sense_enable vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15

* precharge driver
XDprecharge_n_N1 precharge_n_1 precharge_n_in 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15
XDprecharge_n_P1 precharge_n_1 precharge_n_in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15
XDprecharge_n_N2 precharge_n precharge_n_1 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15
XDprecharge_n_P2 precharge_n precharge_n_1 vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15

* wordline drivers, each wordline loaded by its own row
XDwl0_N1 wl0_1 wl0_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl0_P1 wl0_1 wl0_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl0_N2 wl0 wl0_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl0_P2 wl0 wl0_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl1_N1 wl1_1 wl1_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl1_P1 wl1_1 wl1_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl1_N2 wl1 wl1_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl1_P2 wl1 wl1_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl2_N1 wl2_1 wl2_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl2_P1 wl2_1 wl2_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl2_N2 wl2 wl2_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl2_P2 wl2 wl2_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl3_N1 wl3_1 wl3_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl3_P1 wl3_1 wl3_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl3_N2 wl3 wl3_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl3_P2 wl3 wl3_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl4_N1 wl4_1 wl4_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl4_P1 wl4_1 wl4_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl4_N2 wl4 wl4_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl4_P2 wl4 wl4_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl5_N1 wl5_1 wl5_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl5_P1 wl5_1 wl5_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl5_N2 wl5 wl5_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl5_P2 wl5 wl5_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl6_N1 wl6_1 wl6_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl6_P1 wl6_1 wl6_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl6_N2 wl6 wl6_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl6_P2 wl6 wl6_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl7_N1 wl7_1 wl7_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl7_P1 wl7_1 wl7_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl7_N2 wl7 wl7_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl7_P2 wl7 wl7_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl8_N1 wl8_1 wl8_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl8_P1 wl8_1 wl8_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl8_N2 wl8 wl8_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl8_P2 wl8 wl8_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl9_N1 wl9_1 wl9_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl9_P1 wl9_1 wl9_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl9_N2 wl9 wl9_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl9_P2 wl9 wl9_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl10_N1 wl10_1 wl10_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl10_P1 wl10_1 wl10_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl10_N2 wl10 wl10_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl10_P2 wl10 wl10_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl11_N1 wl11_1 wl11_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl11_P1 wl11_1 wl11_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl11_N2 wl11 wl11_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl11_P2 wl11 wl11_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl12_N1 wl12_1 wl12_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl12_P1 wl12_1 wl12_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl12_N2 wl12 wl12_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl12_P2 wl12 wl12_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl13_N1 wl13_1 wl13_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl13_P1 wl13_1 wl13_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl13_N2 wl13 wl13_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl13_P2 wl13 wl13_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl14_N1 wl14_1 wl14_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl14_P1 wl14_1 wl14_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl14_N2 wl14 wl14_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl14_P2 wl14 wl14_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15
XDwl15_N1 wl15_1 wl15_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15
XDwl15_P1 wl15_1 wl15_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15
XDwl15_N2 wl15 wl15_1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.15
XDwl15_P2 wl15 wl15_1 vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15

.nodeset v(xarray.xr0c0.q)={v1} v(xarray.xr0c0.qb)=0
.nodeset v(xarray.xr0c1.qb)={v2} v(xarray.xr0c1.q)=0
.nodeset v(xarray.xr0c2.q)={v3} v(xarray.xr0c2.qb)=0
.nodeset v(xarray.xr0c3.qb)={v4} v(xarray.xr0c3.q)=0
.nodeset v(xarray.xr1c0.qb)={v1} v(xarray.xr1c0.q)=0
.nodeset v(xarray.xr1c1.q)={v2} v(xarray.xr1c1.qb)=0
.nodeset v(xarray.xr1c2.qb)={v3} v(xarray.xr1c2.q)=0
.nodeset v(xarray.xr1c3.q)={v4} v(xarray.xr1c3.qb)=0
.nodeset v(xarray.xr2c0.q)={v1} v(xarray.xr2c0.qb)=0
.nodeset v(xarray.xr2c1.qb)={v2} v(xarray.xr2c1.q)=0
.nodeset v(xarray.xr2c2.q)={v3} v(xarray.xr2c2.qb)=0
.nodeset v(xarray.xr2c3.qb)={v4} v(xarray.xr2c3.q)=0
.nodeset v(xarray.xr3c0.qb)={v1} v(xarray.xr3c0.q)=0
.nodeset v(xarray.xr3c1.q)={v2} v(xarray.xr3c1.qb)=0
.nodeset v(xarray.xr3c2.qb)={v3} v(xarray.xr3c2.q)=0
.nodeset v(xarray.xr3c3.q)={v4} v(xarray.xr3c3.qb)=0
.nodeset v(xarray.xr4c0.q)={v1} v(xarray.xr4c0.qb)=0
.nodeset v(xarray.xr4c1.qb)={v2} v(xarray.xr4c1.q)=0
.nodeset v(xarray.xr4c2.q)={v3} v(xarray.xr4c2.qb)=0
.nodeset v(xarray.xr4c3.qb)={v4} v(xarray.xr4c3.q)=0
.nodeset v(xarray.xr5c0.qb)={v1} v(xarray.xr5c0.q)=0
.nodeset v(xarray.xr5c1.q)={v2} v(xarray.xr5c1.qb)=0
.nodeset v(xarray.xr5c2.qb)={v3} v(xarray.xr5c2.q)=0
.nodeset v(xarray.xr5c3.q)={v4} v(xarray.xr5c3.qb)=0
.nodeset v(xarray.xr6c0.q)={v1} v(xarray.xr6c0.qb)=0
.nodeset v(xarray.xr6c1.qb)={v2} v(xarray.xr6c1.q)=0
.nodeset v(xarray.xr6c2.q)={v3} v(xarray.xr6c2.qb)=0
.nodeset v(xarray.xr6c3.qb)={v4} v(xarray.xr6c3.q)=0
.nodeset v(xarray.xr7c0.qb)={v1} v(xarray.xr7c0.q)=0
.nodeset v(xarray.xr7c1.q)={v2} v(xarray.xr7c1.qb)=0
.nodeset v(xarray.xr7c2.qb)={v3} v(xarray.xr7c2.q)=0
.nodeset v(xarray.xr7c3.q)={v4} v(xarray.xr7c3.qb)=0
.nodeset v(xarray.xr8c0.q)={v1} v(xarray.xr8c0.qb)=0
.nodeset v(xarray.xr8c1.qb)={v2} v(xarray.xr8c1.q)=0
.nodeset v(xarray.xr8c2.q)={v3} v(xarray.xr8c2.qb)=0
.nodeset v(xarray.xr8c3.qb)={v4} v(xarray.xr8c3.q)=0
.nodeset v(xarray.xr9c0.qb)={v1} v(xarray.xr9c0.q)=0
.nodeset v(xarray.xr9c1.q)={v2} v(xarray.xr9c1.qb)=0
.nodeset v(xarray.xr9c2.qb)={v3} v(xarray.xr9c2.q)=0
.nodeset v(xarray.xr9c3.q)={v4} v(xarray.xr9c3.qb)=0
.nodeset v(xarray.xr10c0.q)={v1} v(xarray.xr10c0.qb)=0
.nodeset v(xarray.xr10c1.qb)={v2} v(xarray.xr10c1.q)=0
.nodeset v(xarray.xr10c2.q)={v3} v(xarray.xr10c2.qb)=0
.nodeset v(xarray.xr10c3.qb)={v4} v(xarray.xr10c3.q)=0
.nodeset v(xarray.xr11c0.qb)={v1} v(xarray.xr11c0.q)=0
.nodeset v(xarray.xr11c1.q)={v2} v(xarray.xr11c1.qb)=0
.nodeset v(xarray.xr11c2.qb)={v3} v(xarray.xr11c2.q)=0
.nodeset v(xarray.xr11c3.q)={v4} v(xarray.xr11c3.qb)=0
.nodeset v(xarray.xr12c0.q)={v1} v(xarray.xr12c0.qb)=0
.nodeset v(xarray.xr12c1.qb)={v2} v(xarray.xr12c1.q)=0
.nodeset v(xarray.xr12c2.q)={v3} v(xarray.xr12c2.qb)=0
.nodeset v(xarray.xr12c3.qb)={v4} v(xarray.xr12c3.q)=0
.nodeset v(xarray.xr13c0.qb)={v1} v(xarray.xr13c0.q)=0
.nodeset v(xarray.xr13c1.q)={v2} v(xarray.xr13c1.qb)=0
.nodeset v(xarray.xr13c2.qb)={v3} v(xarray.xr13c2.q)=0
.nodeset v(xarray.xr13c3.q)={v4} v(xarray.xr13c3.qb)=0
.nodeset v(xarray.xr14c0.q)={v1} v(xarray.xr14c0.qb)=0
.nodeset v(xarray.xr14c1.qb)={v2} v(xarray.xr14c1.q)=0
.nodeset v(xarray.xr14c2.q)={v3} v(xarray.xr14c2.qb)=0
.nodeset v(xarray.xr14c3.qb)={v4} v(xarray.xr14c3.q)=0
.nodeset v(xarray.xr15c0.qb)={v1} v(xarray.xr15c0.q)=0
.nodeset v(xarray.xr15c1.q)={v2} v(xarray.xr15c1.qb)=0
.nodeset v(xarray.xr15c2.qb)={v3} v(xarray.xr15c2.q)=0
.nodeset v(xarray.xr15c3.q)={v4} v(xarray.xr15c3.qb)=0

* stimulus, 64 cycles of 4.5n, at the driver inputs of the wordlines and precharge_n
Vprecharge_n_in precharge_n_in 0 PWL(
+ 0n 0 1n 0 1.1n {vdd} 4.4n {vdd}
+ 4.5n 0 5.5n 0 5.6n {vdd} 8.9n {vdd}
+ 9n 0 10n 0 10.1n {vdd} 13.4n {vdd}
+ 13.5n 0 14.5n 0 14.6n {vdd} 17.9n {vdd}
+ 18n 0 19n 0 19.1n {vdd} 22.4n {vdd}
+ 22.5n 0 23.5n 0 23.6n {vdd} 26.9n {vdd}
+ 27n 0 28n 0 28.1n {vdd} 31.4n {vdd}
+ 31.5n 0 32.5n 0 32.6n {vdd} 35.9n {vdd}
+ 36n 0 37n 0 37.1n {vdd} 40.4n {vdd}
+ 40.5n 0 41.5n 0 41.6n {vdd} 44.9n {vdd}
+ 45n 0 46n 0 46.1n {vdd} 49.4n {vdd}
+ 49.5n 0 50.5n 0 50.6n {vdd} 53.9n {vdd}
+ 54n 0 55n 0 55.1n {vdd} 58.4n {vdd}
+ 58.5n 0 59.5n 0 59.6n {vdd} 62.9n {vdd}
+ 63n 0 64n 0 64.1n {vdd} 67.4n {vdd}
+ 67.5n 0 68.5n 0 68.6n {vdd} 71.9n {vdd}
+ 72n 0 73n 0 73.1n {vdd} 76.4n {vdd}
+ 76.5n 0 77.5n 0 77.6n {vdd} 80.9n {vdd}
+ 81n 0 82n 0 82.1n {vdd} 85.4n {vdd}
+ 85.5n 0 86.5n 0 86.6n {vdd} 89.9n {vdd}
+ 90n 0 91n 0 91.1n {vdd} 94.4n {vdd}
+ 94.5n 0 95.5n 0 95.6n {vdd} 98.9n {vdd}
+ 99n 0 100n 0 100.1n {vdd} 103.4n {vdd}
+ 103.5n 0 104.5n 0 104.6n {vdd} 107.9n {vdd}
+ 108n 0 109n 0 109.1n {vdd} 112.4n {vdd}
+ 112.5n 0 113.5n 0 113.6n {vdd} 116.9n {vdd}
+ 117n 0 118n 0 118.1n {vdd} 121.4n {vdd}
+ 121.5n 0 122.5n 0 122.6n {vdd} 125.9n {vdd}
+ 126n 0 127n 0 127.1n {vdd} 130.4n {vdd}
+ 130.5n 0 131.5n 0 131.6n {vdd} 134.9n {vdd}
+ 135n 0 136n 0 136.1n {vdd} 139.4n {vdd}
+ 139.5n 0 140.5n 0 140.6n {vdd} 143.9n {vdd}
+ 144n 0 145n 0 145.1n {vdd} 148.4n {vdd}
+ 148.5n 0 149.5n 0 149.6n {vdd} 152.9n {vdd}
+ 153n 0 154n 0 154.1n {vdd} 157.4n {vdd}
+ 157.5n 0 158.5n 0 158.6n {vdd} 161.9n {vdd}
+ 162n 0 163n 0 163.1n {vdd} 166.4n {vdd}
+ 166.5n 0 167.5n 0 167.6n {vdd} 170.9n {vdd}
+ 171n 0 172n 0 172.1n {vdd} 175.4n {vdd}
+ 175.5n 0 176.5n 0 176.6n {vdd} 179.9n {vdd}
+ 180n 0 181n 0 181.1n {vdd} 184.4n {vdd}
+ 184.5n 0 185.5n 0 185.6n {vdd} 188.9n {vdd}
+ 189n 0 190n 0 190.1n {vdd} 193.4n {vdd}
+ 193.5n 0 194.5n 0 194.6n {vdd} 197.9n {vdd}
+ 198n 0 199n 0 199.1n {vdd} 202.4n {vdd}
+ 202.5n 0 203.5n 0 203.6n {vdd} 206.9n {vdd}
+ 207n 0 208n 0 208.1n {vdd} 211.4n {vdd}
+ 211.5n 0 212.5n 0 212.6n {vdd} 215.9n {vdd}
+ 216n 0 217n 0 217.1n {vdd} 220.4n {vdd}
+ 220.5n 0 221.5n 0 221.6n {vdd} 224.9n {vdd}
+ 225n 0 226n 0 226.1n {vdd} 229.4n {vdd}
+ 229.5n 0 230.5n 0 230.6n {vdd} 233.9n {vdd}
+ 234n 0 235n 0 235.1n {vdd} 238.4n {vdd}
+ 238.5n 0 239.5n 0 239.6n {vdd} 242.9n {vdd}
+ 243n 0 244n 0 244.1n {vdd} 247.4n {vdd}
+ 247.5n 0 248.5n 0 248.6n {vdd} 251.9n {vdd}
+ 252n 0 253n 0 253.1n {vdd} 256.4n {vdd}
+ 256.5n 0 257.5n 0 257.6n {vdd} 260.9n {vdd}
+ 261n 0 262n 0 262.1n {vdd} 265.4n {vdd}
+ 265.5n 0 266.5n 0 266.6n {vdd} 269.9n {vdd}
+ 270n 0 271n 0 271.1n {vdd} 274.4n {vdd}
+ 274.5n 0 275.5n 0 275.6n {vdd} 278.9n {vdd}
+ 279n 0 280n 0 280.1n {vdd} 283.4n {vdd}
+ 283.5n 0 284.5n 0 284.6n {vdd} 287.9n {vdd}
+ 288n 0)
Vsense_enable sense_enable 0 PWL(
+ 0n 0 8.2n 0 8.3n {vdd} 8.8n {vdd}
+ 8.9n 0 17.2n 0 17.3n {vdd} 17.8n {vdd}
+ 17.9n 0 26.2n 0 26.3n {vdd} 26.8n {vdd}
+ 26.9n 0 35.2n 0 35.3n {vdd} 35.8n {vdd}
+ 35.9n 0 44.2n 0 44.3n {vdd} 44.8n {vdd}
+ 44.9n 0 53.2n 0 53.3n {vdd} 53.8n {vdd}
+ 53.9n 0 62.2n 0 62.3n {vdd} 62.8n {vdd}
+ 62.9n 0 71.2n 0 71.3n {vdd} 71.8n {vdd}
+ 71.9n 0 80.2n 0 80.3n {vdd} 80.8n {vdd}
+ 80.9n 0 89.2n 0 89.3n {vdd} 89.8n {vdd}
+ 89.9n 0 98.2n 0 98.3n {vdd} 98.8n {vdd}
+ 98.9n 0 107.2n 0 107.3n {vdd} 107.8n {vdd}
+ 107.9n 0 116.2n 0 116.3n {vdd} 116.8n {vdd}
+ 116.9n 0 125.2n 0 125.3n {vdd} 125.8n {vdd}
+ 125.9n 0 134.2n 0 134.3n {vdd} 134.8n {vdd}
+ 134.9n 0 143.2n 0 143.3n {vdd} 143.8n {vdd}
+ 143.9n 0 152.2n 0 152.3n {vdd} 152.8n {vdd}
+ 152.9n 0 161.2n 0 161.3n {vdd} 161.8n {vdd}
+ 161.9n 0 170.2n 0 170.3n {vdd} 170.8n {vdd}
+ 170.9n 0 179.2n 0 179.3n {vdd} 179.8n {vdd}
+ 179.9n 0 188.2n 0 188.3n {vdd} 188.8n {vdd}
+ 188.9n 0 197.2n 0 197.3n {vdd} 197.8n {vdd}
+ 197.9n 0 206.2n 0 206.3n {vdd} 206.8n {vdd}
+ 206.9n 0 215.2n 0 215.3n {vdd} 215.8n {vdd}
+ 215.9n 0 224.2n 0 224.3n {vdd} 224.8n {vdd}
+ 224.9n 0 233.2n 0 233.3n {vdd} 233.8n {vdd}
+ 233.9n 0 242.2n 0 242.3n {vdd} 242.8n {vdd}
+ 242.9n 0 251.2n 0 251.3n {vdd} 251.8n {vdd}
+ 251.9n 0 260.2n 0 260.3n {vdd} 260.8n {vdd}
+ 260.9n 0 269.2n 0 269.3n {vdd} 269.8n {vdd}
+ 269.9n 0 278.2n 0 278.3n {vdd} 278.8n {vdd}
+ 278.9n 0 287.2n 0 287.3n {vdd} 287.8n {vdd}
+ 287.9n 0)
Vwrite_zero0 write_zero0 0 PWL(
+ 0n 0 1.1n 0 1.2n {vdd} 3n {vdd}
+ 3.1n 0 19.1n 0 19.2n {vdd} 21n {vdd}
+ 21.1n 0 37.1n 0 37.2n {vdd} 39n {vdd}
+ 39.1n 0 55.1n 0 55.2n {vdd} 57n {vdd}
+ 57.1n 0 73.1n 0 73.2n {vdd} 75n {vdd}
+ 75.1n 0 91.1n 0 91.2n {vdd} 93n {vdd}
+ 93.1n 0 109.1n 0 109.2n {vdd} 111n {vdd}
+ 111.1n 0 127.1n 0 127.2n {vdd} 129n {vdd}
+ 129.1n 0 154.1n 0 154.2n {vdd} 156n {vdd}
+ 156.1n 0 172.1n 0 172.2n {vdd} 174n {vdd}
+ 174.1n 0 190.1n 0 190.2n {vdd} 192n {vdd}
+ 192.1n 0 208.1n 0 208.2n {vdd} 210n {vdd}
+ 210.1n 0 226.1n 0 226.2n {vdd} 228n {vdd}
+ 228.1n 0 244.1n 0 244.2n {vdd} 246n {vdd}
+ 246.1n 0 262.1n 0 262.2n {vdd} 264n {vdd}
+ 264.1n 0 280.1n 0 280.2n {vdd} 282n {vdd}
+ 282.1n 0)
Vwrite_one0 write_one0 0 PWL(
+ 0n 0 10.1n 0 10.2n {vdd} 12n {vdd}
+ 12.1n 0 28.1n 0 28.2n {vdd} 30n {vdd}
+ 30.1n 0 46.1n 0 46.2n {vdd} 48n {vdd}
+ 48.1n 0 64.1n 0 64.2n {vdd} 66n {vdd}
+ 66.1n 0 82.1n 0 82.2n {vdd} 84n {vdd}
+ 84.1n 0 100.1n 0 100.2n {vdd} 102n {vdd}
+ 102.1n 0 118.1n 0 118.2n {vdd} 120n {vdd}
+ 120.1n 0 136.1n 0 136.2n {vdd} 138n {vdd}
+ 138.1n 0 145.1n 0 145.2n {vdd} 147n {vdd}
+ 147.1n 0 163.1n 0 163.2n {vdd} 165n {vdd}
+ 165.1n 0 181.1n 0 181.2n {vdd} 183n {vdd}
+ 183.1n 0 199.1n 0 199.2n {vdd} 201n {vdd}
+ 201.1n 0 217.1n 0 217.2n {vdd} 219n {vdd}
+ 219.1n 0 235.1n 0 235.2n {vdd} 237n {vdd}
+ 237.1n 0 253.1n 0 253.2n {vdd} 255n {vdd}
+ 255.1n 0 271.1n 0 271.2n {vdd} 273n {vdd}
+ 273.1n 0)
Vwrite_zero1 write_zero1 0 PWL(
+ 0n 0 10.1n 0 10.2n {vdd} 12n {vdd}
+ 12.1n 0 28.1n 0 28.2n {vdd} 30n {vdd}
+ 30.1n 0 46.1n 0 46.2n {vdd} 48n {vdd}
+ 48.1n 0 64.1n 0 64.2n {vdd} 66n {vdd}
+ 66.1n 0 82.1n 0 82.2n {vdd} 84n {vdd}
+ 84.1n 0 100.1n 0 100.2n {vdd} 102n {vdd}
+ 102.1n 0 118.1n 0 118.2n {vdd} 120n {vdd}
+ 120.1n 0 136.1n 0 136.2n {vdd} 138n {vdd}
+ 138.1n 0 145.1n 0 145.2n {vdd} 147n {vdd}
+ 147.1n 0 163.1n 0 163.2n {vdd} 165n {vdd}
+ 165.1n 0 181.1n 0 181.2n {vdd} 183n {vdd}
+ 183.1n 0 199.1n 0 199.2n {vdd} 201n {vdd}
+ 201.1n 0 217.1n 0 217.2n {vdd} 219n {vdd}
+ 219.1n 0 235.1n 0 235.2n {vdd} 237n {vdd}
+ 237.1n 0 253.1n 0 253.2n {vdd} 255n {vdd}
+ 255.1n 0 271.1n 0 271.2n {vdd} 273n {vdd}
+ 273.1n 0)
Vwrite_one1 write_one1 0 PWL(
+ 0n 0 1.1n 0 1.2n {vdd} 3n {vdd}
+ 3.1n 0 19.1n 0 19.2n {vdd} 21n {vdd}
+ 21.1n 0 37.1n 0 37.2n {vdd} 39n {vdd}
+ 39.1n 0 55.1n 0 55.2n {vdd} 57n {vdd}
+ 57.1n 0 73.1n 0 73.2n {vdd} 75n {vdd}
+ 75.1n 0 91.1n 0 91.2n {vdd} 93n {vdd}
+ 93.1n 0 109.1n 0 109.2n {vdd} 111n {vdd}
+ 111.1n 0 127.1n 0 127.2n {vdd} 129n {vdd}
+ 129.1n 0 154.1n 0 154.2n {vdd} 156n {vdd}
+ 156.1n 0 172.1n 0 172.2n {vdd} 174n {vdd}
+ 174.1n 0 190.1n 0 190.2n {vdd} 192n {vdd}
+ 192.1n 0 208.1n 0 208.2n {vdd} 210n {vdd}
+ 210.1n 0 226.1n 0 226.2n {vdd} 228n {vdd}
+ 228.1n 0 244.1n 0 244.2n {vdd} 246n {vdd}
+ 246.1n 0 262.1n 0 262.2n {vdd} 264n {vdd}
+ 264.1n 0 280.1n 0 280.2n {vdd} 282n {vdd}
+ 282.1n 0)
Vwrite_zero2 write_zero2 0 PWL(
+ 0n 0 1.1n 0 1.2n {vdd} 3n {vdd}
+ 3.1n 0 19.1n 0 19.2n {vdd} 21n {vdd}
+ 21.1n 0 37.1n 0 37.2n {vdd} 39n {vdd}
+ 39.1n 0 55.1n 0 55.2n {vdd} 57n {vdd}
+ 57.1n 0 73.1n 0 73.2n {vdd} 75n {vdd}
+ 75.1n 0 91.1n 0 91.2n {vdd} 93n {vdd}
+ 93.1n 0 109.1n 0 109.2n {vdd} 111n {vdd}
+ 111.1n 0 127.1n 0 127.2n {vdd} 129n {vdd}
+ 129.1n 0 154.1n 0 154.2n {vdd} 156n {vdd}
+ 156.1n 0 172.1n 0 172.2n {vdd} 174n {vdd}
+ 174.1n 0 190.1n 0 190.2n {vdd} 192n {vdd}
+ 192.1n 0 208.1n 0 208.2n {vdd} 210n {vdd}
+ 210.1n 0 226.1n 0 226.2n {vdd} 228n {vdd}
+ 228.1n 0 244.1n 0 244.2n {vdd} 246n {vdd}
+ 246.1n 0 262.1n 0 262.2n {vdd} 264n {vdd}
+ 264.1n 0 280.1n 0 280.2n {vdd} 282n {vdd}
+ 282.1n 0)
Vwrite_one2 write_one2 0 PWL(
+ 0n 0 10.1n 0 10.2n {vdd} 12n {vdd}
+ 12.1n 0 28.1n 0 28.2n {vdd} 30n {vdd}
+ 30.1n 0 46.1n 0 46.2n {vdd} 48n {vdd}
+ 48.1n 0 64.1n 0 64.2n {vdd} 66n {vdd}
+ 66.1n 0 82.1n 0 82.2n {vdd} 84n {vdd}
+ 84.1n 0 100.1n 0 100.2n {vdd} 102n {vdd}
+ 102.1n 0 118.1n 0 118.2n {vdd} 120n {vdd}
+ 120.1n 0 136.1n 0 136.2n {vdd} 138n {vdd}
+ 138.1n 0 145.1n 0 145.2n {vdd} 147n {vdd}
+ 147.1n 0 163.1n 0 163.2n {vdd} 165n {vdd}
+ 165.1n 0 181.1n 0 181.2n {vdd} 183n {vdd}
+ 183.1n 0 199.1n 0 199.2n {vdd} 201n {vdd}
+ 201.1n 0 217.1n 0 217.2n {vdd} 219n {vdd}
+ 219.1n 0 235.1n 0 235.2n {vdd} 237n {vdd}
+ 237.1n 0 253.1n 0 253.2n {vdd} 255n {vdd}
+ 255.1n 0 271.1n 0 271.2n {vdd} 273n {vdd}
+ 273.1n 0)
Vwrite_zero3 write_zero3 0 PWL(
+ 0n 0 10.1n 0 10.2n {vdd} 12n {vdd}
+ 12.1n 0 28.1n 0 28.2n {vdd} 30n {vdd}
+ 30.1n 0 46.1n 0 46.2n {vdd} 48n {vdd}
+ 48.1n 0 64.1n 0 64.2n {vdd} 66n {vdd}
+ 66.1n 0 82.1n 0 82.2n {vdd} 84n {vdd}
+ 84.1n 0 100.1n 0 100.2n {vdd} 102n {vdd}
+ 102.1n 0 118.1n 0 118.2n {vdd} 120n {vdd}
+ 120.1n 0 136.1n 0 136.2n {vdd} 138n {vdd}
+ 138.1n 0 145.1n 0 145.2n {vdd} 147n {vdd}
+ 147.1n 0 163.1n 0 163.2n {vdd} 165n {vdd}
+ 165.1n 0 181.1n 0 181.2n {vdd} 183n {vdd}
+ 183.1n 0 199.1n 0 199.2n {vdd} 201n {vdd}
+ 201.1n 0 217.1n 0 217.2n {vdd} 219n {vdd}
+ 219.1n 0 235.1n 0 235.2n {vdd} 237n {vdd}
+ 237.1n 0 253.1n 0 253.2n {vdd} 255n {vdd}
+ 255.1n 0 271.1n 0 271.2n {vdd} 273n {vdd}
+ 273.1n 0)
Vwrite_one3 write_one3 0 PWL(
+ 0n 0 1.1n 0 1.2n {vdd} 3n {vdd}
+ 3.1n 0 19.1n 0 19.2n {vdd} 21n {vdd}
+ 21.1n 0 37.1n 0 37.2n {vdd} 39n {vdd}
+ 39.1n 0 55.1n 0 55.2n {vdd} 57n {vdd}
+ 57.1n 0 73.1n 0 73.2n {vdd} 75n {vdd}
+ 75.1n 0 91.1n 0 91.2n {vdd} 93n {vdd}
+ 93.1n 0 109.1n 0 109.2n {vdd} 111n {vdd}
+ 111.1n 0 127.1n 0 127.2n {vdd} 129n {vdd}
+ 129.1n 0 154.1n 0 154.2n {vdd} 156n {vdd}
+ 156.1n 0 172.1n 0 172.2n {vdd} 174n {vdd}
+ 174.1n 0 190.1n 0 190.2n {vdd} 192n {vdd}
+ 192.1n 0 208.1n 0 208.2n {vdd} 210n {vdd}
+ 210.1n 0 226.1n 0 226.2n {vdd} 228n {vdd}
+ 228.1n 0 244.1n 0 244.2n {vdd} 246n {vdd}
+ 246.1n 0 262.1n 0 262.2n {vdd} 264n {vdd}
+ 264.1n 0 280.1n 0 280.2n {vdd} 282n {vdd}
+ 282.1n 0)
Vwl0_in wl0_in 0 PWL(
+ 0n 0 1.3n 0 1.4n {vdd} 2.7n {vdd}
+ 2.8n 0 5.8n 0 5.9n {vdd} 8.2n {vdd}
+ 8.3n 0 145.3n 0 145.4n {vdd} 146.7n {vdd}
+ 146.8n 0 149.8n 0 149.9n {vdd} 152.2n {vdd}
+ 152.3n 0)
Vwl1_in wl1_in 0 PWL(
+ 0n 0 10.3n 0 10.4n {vdd} 11.7n {vdd}
+ 11.8n 0 14.8n 0 14.9n {vdd} 17.2n {vdd}
+ 17.3n 0 154.3n 0 154.4n {vdd} 155.7n {vdd}
+ 155.8n 0 158.8n 0 158.9n {vdd} 161.2n {vdd}
+ 161.3n 0)
Vwl2_in wl2_in 0 PWL(
+ 0n 0 19.3n 0 19.4n {vdd} 20.7n {vdd}
+ 20.8n 0 23.8n 0 23.9n {vdd} 26.2n {vdd}
+ 26.3n 0 163.3n 0 163.4n {vdd} 164.7n {vdd}
+ 164.8n 0 167.8n 0 167.9n {vdd} 170.2n {vdd}
+ 170.3n 0)
Vwl3_in wl3_in 0 PWL(
+ 0n 0 28.3n 0 28.4n {vdd} 29.7n {vdd}
+ 29.8n 0 32.8n 0 32.9n {vdd} 35.2n {vdd}
+ 35.3n 0 172.3n 0 172.4n {vdd} 173.7n {vdd}
+ 173.8n 0 176.8n 0 176.9n {vdd} 179.2n {vdd}
+ 179.3n 0)
Vwl4_in wl4_in 0 PWL(
+ 0n 0 37.3n 0 37.4n {vdd} 38.7n {vdd}
+ 38.8n 0 41.8n 0 41.9n {vdd} 44.2n {vdd}
+ 44.3n 0 181.3n 0 181.4n {vdd} 182.7n {vdd}
+ 182.8n 0 185.8n 0 185.9n {vdd} 188.2n {vdd}
+ 188.3n 0)
Vwl5_in wl5_in 0 PWL(
+ 0n 0 46.3n 0 46.4n {vdd} 47.7n {vdd}
+ 47.8n 0 50.8n 0 50.9n {vdd} 53.2n {vdd}
+ 53.3n 0 190.3n 0 190.4n {vdd} 191.7n {vdd}
+ 191.8n 0 194.8n 0 194.9n {vdd} 197.2n {vdd}
+ 197.3n 0)
Vwl6_in wl6_in 0 PWL(
+ 0n 0 55.3n 0 55.4n {vdd} 56.7n {vdd}
+ 56.8n 0 59.8n 0 59.9n {vdd} 62.2n {vdd}
+ 62.3n 0 199.3n 0 199.4n {vdd} 200.7n {vdd}
+ 200.8n 0 203.8n 0 203.9n {vdd} 206.2n {vdd}
+ 206.3n 0)
Vwl7_in wl7_in 0 PWL(
+ 0n 0 64.3n 0 64.4n {vdd} 65.7n {vdd}
+ 65.8n 0 68.8n 0 68.9n {vdd} 71.2n {vdd}
+ 71.3n 0 208.3n 0 208.4n {vdd} 209.7n {vdd}
+ 209.8n 0 212.8n 0 212.9n {vdd} 215.2n {vdd}
+ 215.3n 0)
Vwl8_in wl8_in 0 PWL(
+ 0n 0 73.3n 0 73.4n {vdd} 74.7n {vdd}
+ 74.8n 0 77.8n 0 77.9n {vdd} 80.2n {vdd}
+ 80.3n 0 217.3n 0 217.4n {vdd} 218.7n {vdd}
+ 218.8n 0 221.8n 0 221.9n {vdd} 224.2n {vdd}
+ 224.3n 0)
Vwl9_in wl9_in 0 PWL(
+ 0n 0 82.3n 0 82.4n {vdd} 83.7n {vdd}
+ 83.8n 0 86.8n 0 86.9n {vdd} 89.2n {vdd}
+ 89.3n 0 226.3n 0 226.4n {vdd} 227.7n {vdd}
+ 227.8n 0 230.8n 0 230.9n {vdd} 233.2n {vdd}
+ 233.3n 0)
Vwl10_in wl10_in 0 PWL(
+ 0n 0 91.3n 0 91.4n {vdd} 92.7n {vdd}
+ 92.8n 0 95.8n 0 95.9n {vdd} 98.2n {vdd}
+ 98.3n 0 235.3n 0 235.4n {vdd} 236.7n {vdd}
+ 236.8n 0 239.8n 0 239.9n {vdd} 242.2n {vdd}
+ 242.3n 0)
Vwl11_in wl11_in 0 PWL(
+ 0n 0 100.3n 0 100.4n {vdd} 101.7n {vdd}
+ 101.8n 0 104.8n 0 104.9n {vdd} 107.2n {vdd}
+ 107.3n 0 244.3n 0 244.4n {vdd} 245.7n {vdd}
+ 245.8n 0 248.8n 0 248.9n {vdd} 251.2n {vdd}
+ 251.3n 0)
Vwl12_in wl12_in 0 PWL(
+ 0n 0 109.3n 0 109.4n {vdd} 110.7n {vdd}
+ 110.8n 0 113.8n 0 113.9n {vdd} 116.2n {vdd}
+ 116.3n 0 253.3n 0 253.4n {vdd} 254.7n {vdd}
+ 254.8n 0 257.8n 0 257.9n {vdd} 260.2n {vdd}
+ 260.3n 0)
Vwl13_in wl13_in 0 PWL(
+ 0n 0 118.3n 0 118.4n {vdd} 119.7n {vdd}
+ 119.8n 0 122.8n 0 122.9n {vdd} 125.2n {vdd}
+ 125.3n 0 262.3n 0 262.4n {vdd} 263.7n {vdd}
+ 263.8n 0 266.8n 0 266.9n {vdd} 269.2n {vdd}
+ 269.3n 0)
Vwl14_in wl14_in 0 PWL(
+ 0n 0 127.3n 0 127.4n {vdd} 128.7n {vdd}
+ 128.8n 0 131.8n 0 131.9n {vdd} 134.2n {vdd}
+ 134.3n 0 271.3n 0 271.4n {vdd} 272.7n {vdd}
+ 272.8n 0 275.8n 0 275.9n {vdd} 278.2n {vdd}
+ 278.3n 0)
Vwl15_in wl15_in 0 PWL(
+ 0n 0 136.3n 0 136.4n {vdd} 137.7n {vdd}
+ 137.8n 0 140.8n 0 140.9n {vdd} 143.2n {vdd}
+ 143.3n 0 280.3n 0 280.4n {vdd} 281.7n {vdd}
+ 281.8n 0 284.8n 0 284.9n {vdd} 287.2n {vdd}
+ 287.3n 0)

.options interp
.control
set num_threads=1
tran 50p 289n
wrdata array.txt v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(bl0) v(blb0) v(sense_p0) v(sense_n0) v(bl1) v(blb1) v(sense_p1) v(sense_n1) v(bl2) v(blb2) v(sense_p2) v(sense_n2) v(bl3) v(blb3) v(sense_p3) v(sense_n3) v(vdd)
.endc
.end
