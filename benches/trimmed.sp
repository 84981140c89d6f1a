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

* stimulus, 64 cycles of 4.2n, at the driver inputs of the wordlines and precharge_n
Vprecharge_n_in precharge_n_in 0 PWL(
+ 0n 0 1n 0 1.1n {vdd} 4.4n {vdd}
+ 4.5n 0 5.2n 0 5.3n {vdd} 8.6n {vdd}
+ 8.7n 0 9.4n 0 9.5n {vdd} 12.8n {vdd}
+ 12.9n 0 13.6n 0 13.7n {vdd} 17n {vdd}
+ 17.1n 0 17.8n 0 17.9n {vdd} 21.2n {vdd}
+ 21.3n 0 22n 0 22.1n {vdd} 25.4n {vdd}
+ 25.5n 0 26.2n 0 26.3n {vdd} 29.6n {vdd}
+ 29.7n 0 30.4n 0 30.5n {vdd} 33.8n {vdd}
+ 33.9n 0 34.6n 0 34.7n {vdd} 38n {vdd}
+ 38.1n 0 38.8n 0 38.9n {vdd} 42.2n {vdd}
+ 42.3n 0 43n 0 43.1n {vdd} 46.4n {vdd}
+ 46.5n 0 47.2n 0 47.3n {vdd} 50.6n {vdd}
+ 50.7n 0 51.4n 0 51.5n {vdd} 54.8n {vdd}
+ 54.9n 0 55.6n 0 55.7n {vdd} 59n {vdd}
+ 59.1n 0 59.8n 0 59.9n {vdd} 63.2n {vdd}
+ 63.3n 0 64n 0 64.1n {vdd} 67.4n {vdd}
+ 67.5n 0 68.2n 0 68.3n {vdd} 71.6n {vdd}
+ 71.7n 0 72.4n 0 72.5n {vdd} 75.8n {vdd}
+ 75.9n 0 76.6n 0 76.7n {vdd} 80n {vdd}
+ 80.1n 0 80.8n 0 80.9n {vdd} 84.2n {vdd}
+ 84.3n 0 85n 0 85.1n {vdd} 88.4n {vdd}
+ 88.5n 0 89.2n 0 89.3n {vdd} 92.6n {vdd}
+ 92.7n 0 93.4n 0 93.5n {vdd} 96.8n {vdd}
+ 96.9n 0 97.6n 0 97.7n {vdd} 101n {vdd}
+ 101.1n 0 101.8n 0 101.9n {vdd} 105.2n {vdd}
+ 105.3n 0 106n 0 106.1n {vdd} 109.4n {vdd}
+ 109.5n 0 110.2n 0 110.3n {vdd} 113.6n {vdd}
+ 113.7n 0 114.4n 0 114.5n {vdd} 117.8n {vdd}
+ 117.9n 0 118.6n 0 118.7n {vdd} 122n {vdd}
+ 122.1n 0 122.8n 0 122.9n {vdd} 126.2n {vdd}
+ 126.3n 0 127n 0 127.1n {vdd} 130.4n {vdd}
+ 130.5n 0 131.2n 0 131.3n {vdd} 134.6n {vdd}
+ 134.7n 0 135.4n 0 135.5n {vdd} 138.8n {vdd}
+ 138.9n 0 139.6n 0 139.7n {vdd} 143n {vdd}
+ 143.1n 0 143.8n 0 143.9n {vdd} 147.2n {vdd}
+ 147.3n 0 148n 0 148.1n {vdd} 151.4n {vdd}
+ 151.5n 0 152.2n 0 152.3n {vdd} 155.6n {vdd}
+ 155.7n 0 156.4n 0 156.5n {vdd} 159.8n {vdd}
+ 159.9n 0 160.6n 0 160.7n {vdd} 164n {vdd}
+ 164.1n 0 164.8n 0 164.9n {vdd} 168.2n {vdd}
+ 168.3n 0 169n 0 169.1n {vdd} 172.4n {vdd}
+ 172.5n 0 173.2n 0 173.3n {vdd} 176.6n {vdd}
+ 176.7n 0 177.4n 0 177.5n {vdd} 180.8n {vdd}
+ 180.9n 0 181.6n 0 181.7n {vdd} 185n {vdd}
+ 185.1n 0 185.8n 0 185.9n {vdd} 189.2n {vdd}
+ 189.3n 0 190n 0 190.1n {vdd} 193.4n {vdd}
+ 193.5n 0 194.2n 0 194.3n {vdd} 197.6n {vdd}
+ 197.7n 0 198.4n 0 198.5n {vdd} 201.8n {vdd}
+ 201.9n 0 202.6n 0 202.7n {vdd} 206n {vdd}
+ 206.1n 0 206.8n 0 206.9n {vdd} 210.2n {vdd}
+ 210.3n 0 211n 0 211.1n {vdd} 214.4n {vdd}
+ 214.5n 0 215.2n 0 215.3n {vdd} 218.6n {vdd}
+ 218.7n 0 219.4n 0 219.5n {vdd} 222.8n {vdd}
+ 222.9n 0 223.6n 0 223.7n {vdd} 227n {vdd}
+ 227.1n 0 227.8n 0 227.9n {vdd} 231.2n {vdd}
+ 231.3n 0 232n 0 232.1n {vdd} 235.4n {vdd}
+ 235.5n 0 236.2n 0 236.3n {vdd} 239.6n {vdd}
+ 239.7n 0 240.4n 0 240.5n {vdd} 243.8n {vdd}
+ 243.9n 0 244.6n 0 244.7n {vdd} 248n {vdd}
+ 248.1n 0 248.8n 0 248.9n {vdd} 252.2n {vdd}
+ 252.3n 0 253n 0 253.1n {vdd} 256.4n {vdd}
+ 256.5n 0 257.2n 0 257.3n {vdd} 260.6n {vdd}
+ 260.7n 0 261.4n 0 261.5n {vdd} 264.8n {vdd}
+ 264.9n 0 265.6n 0 265.7n {vdd} 269n {vdd}
+ 269.1n 0)
Vsense_enable sense_enable 0 PWL(
+ 0n 0 7.9n 0 8n {vdd} 8.5n {vdd}
+ 8.6n 0 16.3n 0 16.4n {vdd} 16.9n {vdd}
+ 17n 0 24.7n 0 24.8n {vdd} 25.3n {vdd}
+ 25.4n 0 33.1n 0 33.2n {vdd} 33.7n {vdd}
+ 33.8n 0 41.5n 0 41.6n {vdd} 42.1n {vdd}
+ 42.2n 0 49.9n 0 50n {vdd} 50.5n {vdd}
+ 50.6n 0 58.3n 0 58.4n {vdd} 58.9n {vdd}
+ 59n 0 66.7n 0 66.8n {vdd} 67.3n {vdd}
+ 67.4n 0 75.1n 0 75.2n {vdd} 75.7n {vdd}
+ 75.8n 0 83.5n 0 83.6n {vdd} 84.1n {vdd}
+ 84.2n 0 91.9n 0 92n {vdd} 92.5n {vdd}
+ 92.6n 0 100.3n 0 100.4n {vdd} 100.9n {vdd}
+ 101n 0 108.7n 0 108.8n {vdd} 109.3n {vdd}
+ 109.4n 0 117.1n 0 117.2n {vdd} 117.7n {vdd}
+ 117.8n 0 125.5n 0 125.6n {vdd} 126.1n {vdd}
+ 126.2n 0 133.9n 0 134n {vdd} 134.5n {vdd}
+ 134.6n 0 142.3n 0 142.4n {vdd} 142.9n {vdd}
+ 143n 0 150.7n 0 150.8n {vdd} 151.3n {vdd}
+ 151.4n 0 159.1n 0 159.2n {vdd} 159.7n {vdd}
+ 159.8n 0 167.5n 0 167.6n {vdd} 168.1n {vdd}
+ 168.2n 0 175.9n 0 176n {vdd} 176.5n {vdd}
+ 176.6n 0 184.3n 0 184.4n {vdd} 184.9n {vdd}
+ 185n 0 192.7n 0 192.8n {vdd} 193.3n {vdd}
+ 193.4n 0 201.1n 0 201.2n {vdd} 201.7n {vdd}
+ 201.8n 0 209.5n 0 209.6n {vdd} 210.1n {vdd}
+ 210.2n 0 217.9n 0 218n {vdd} 218.5n {vdd}
+ 218.6n 0 226.3n 0 226.4n {vdd} 226.9n {vdd}
+ 227n 0 234.7n 0 234.8n {vdd} 235.3n {vdd}
+ 235.4n 0 243.1n 0 243.2n {vdd} 243.7n {vdd}
+ 243.8n 0 251.5n 0 251.6n {vdd} 252.1n {vdd}
+ 252.2n 0 259.9n 0 260n {vdd} 260.5n {vdd}
+ 260.6n 0 268.3n 0 268.4n {vdd} 268.9n {vdd}
+ 269n 0)
Vwrite_zero0 write_zero0 0 PWL(
+ 0n 0 1.1n 0 1.2n {vdd} 3n {vdd}
+ 3.1n 0 17.9n 0 18n {vdd} 19.8n {vdd}
+ 19.9n 0 34.7n 0 34.8n {vdd} 36.6n {vdd}
+ 36.7n 0 51.5n 0 51.6n {vdd} 53.4n {vdd}
+ 53.5n 0 68.3n 0 68.4n {vdd} 70.2n {vdd}
+ 70.3n 0 85.1n 0 85.2n {vdd} 87n {vdd}
+ 87.1n 0 101.9n 0 102n {vdd} 103.8n {vdd}
+ 103.9n 0 118.7n 0 118.8n {vdd} 120.6n {vdd}
+ 120.7n 0 143.9n 0 144n {vdd} 145.8n {vdd}
+ 145.9n 0 160.7n 0 160.8n {vdd} 162.6n {vdd}
+ 162.7n 0 177.5n 0 177.6n {vdd} 179.4n {vdd}
+ 179.5n 0 194.3n 0 194.4n {vdd} 196.2n {vdd}
+ 196.3n 0 211.1n 0 211.2n {vdd} 213n {vdd}
+ 213.1n 0 227.9n 0 228n {vdd} 229.8n {vdd}
+ 229.9n 0 244.7n 0 244.8n {vdd} 246.6n {vdd}
+ 246.7n 0 261.5n 0 261.6n {vdd} 263.4n {vdd}
+ 263.5n 0)
Vwrite_one0 write_one0 0 PWL(
+ 0n 0 9.5n 0 9.6n {vdd} 11.4n {vdd}
+ 11.5n 0 26.3n 0 26.4n {vdd} 28.2n {vdd}
+ 28.3n 0 43.1n 0 43.2n {vdd} 45n {vdd}
+ 45.1n 0 59.9n 0 60n {vdd} 61.8n {vdd}
+ 61.9n 0 76.7n 0 76.8n {vdd} 78.6n {vdd}
+ 78.7n 0 93.5n 0 93.6n {vdd} 95.4n {vdd}
+ 95.5n 0 110.3n 0 110.4n {vdd} 112.2n {vdd}
+ 112.3n 0 127.1n 0 127.2n {vdd} 129n {vdd}
+ 129.1n 0 135.5n 0 135.6n {vdd} 137.4n {vdd}
+ 137.5n 0 152.3n 0 152.4n {vdd} 154.2n {vdd}
+ 154.3n 0 169.1n 0 169.2n {vdd} 171n {vdd}
+ 171.1n 0 185.9n 0 186n {vdd} 187.8n {vdd}
+ 187.9n 0 202.7n 0 202.8n {vdd} 204.6n {vdd}
+ 204.7n 0 219.5n 0 219.6n {vdd} 221.4n {vdd}
+ 221.5n 0 236.3n 0 236.4n {vdd} 238.2n {vdd}
+ 238.3n 0 253.1n 0 253.2n {vdd} 255n {vdd}
+ 255.1n 0)
Vwrite_zero1 write_zero1 0 PWL(
+ 0n 0 9.5n 0 9.6n {vdd} 11.4n {vdd}
+ 11.5n 0 26.3n 0 26.4n {vdd} 28.2n {vdd}
+ 28.3n 0 43.1n 0 43.2n {vdd} 45n {vdd}
+ 45.1n 0 59.9n 0 60n {vdd} 61.8n {vdd}
+ 61.9n 0 76.7n 0 76.8n {vdd} 78.6n {vdd}
+ 78.7n 0 93.5n 0 93.6n {vdd} 95.4n {vdd}
+ 95.5n 0 110.3n 0 110.4n {vdd} 112.2n {vdd}
+ 112.3n 0 127.1n 0 127.2n {vdd} 129n {vdd}
+ 129.1n 0 135.5n 0 135.6n {vdd} 137.4n {vdd}
+ 137.5n 0 152.3n 0 152.4n {vdd} 154.2n {vdd}
+ 154.3n 0 169.1n 0 169.2n {vdd} 171n {vdd}
+ 171.1n 0 185.9n 0 186n {vdd} 187.8n {vdd}
+ 187.9n 0 202.7n 0 202.8n {vdd} 204.6n {vdd}
+ 204.7n 0 219.5n 0 219.6n {vdd} 221.4n {vdd}
+ 221.5n 0 236.3n 0 236.4n {vdd} 238.2n {vdd}
+ 238.3n 0 253.1n 0 253.2n {vdd} 255n {vdd}
+ 255.1n 0)
Vwrite_one1 write_one1 0 PWL(
+ 0n 0 1.1n 0 1.2n {vdd} 3n {vdd}
+ 3.1n 0 17.9n 0 18n {vdd} 19.8n {vdd}
+ 19.9n 0 34.7n 0 34.8n {vdd} 36.6n {vdd}
+ 36.7n 0 51.5n 0 51.6n {vdd} 53.4n {vdd}
+ 53.5n 0 68.3n 0 68.4n {vdd} 70.2n {vdd}
+ 70.3n 0 85.1n 0 85.2n {vdd} 87n {vdd}
+ 87.1n 0 101.9n 0 102n {vdd} 103.8n {vdd}
+ 103.9n 0 118.7n 0 118.8n {vdd} 120.6n {vdd}
+ 120.7n 0 143.9n 0 144n {vdd} 145.8n {vdd}
+ 145.9n 0 160.7n 0 160.8n {vdd} 162.6n {vdd}
+ 162.7n 0 177.5n 0 177.6n {vdd} 179.4n {vdd}
+ 179.5n 0 194.3n 0 194.4n {vdd} 196.2n {vdd}
+ 196.3n 0 211.1n 0 211.2n {vdd} 213n {vdd}
+ 213.1n 0 227.9n 0 228n {vdd} 229.8n {vdd}
+ 229.9n 0 244.7n 0 244.8n {vdd} 246.6n {vdd}
+ 246.7n 0 261.5n 0 261.6n {vdd} 263.4n {vdd}
+ 263.5n 0)
Vwrite_zero2 write_zero2 0 PWL(
+ 0n 0 1.1n 0 1.2n {vdd} 3n {vdd}
+ 3.1n 0 17.9n 0 18n {vdd} 19.8n {vdd}
+ 19.9n 0 34.7n 0 34.8n {vdd} 36.6n {vdd}
+ 36.7n 0 51.5n 0 51.6n {vdd} 53.4n {vdd}
+ 53.5n 0 68.3n 0 68.4n {vdd} 70.2n {vdd}
+ 70.3n 0 85.1n 0 85.2n {vdd} 87n {vdd}
+ 87.1n 0 101.9n 0 102n {vdd} 103.8n {vdd}
+ 103.9n 0 118.7n 0 118.8n {vdd} 120.6n {vdd}
+ 120.7n 0 143.9n 0 144n {vdd} 145.8n {vdd}
+ 145.9n 0 160.7n 0 160.8n {vdd} 162.6n {vdd}
+ 162.7n 0 177.5n 0 177.6n {vdd} 179.4n {vdd}
+ 179.5n 0 194.3n 0 194.4n {vdd} 196.2n {vdd}
+ 196.3n 0 211.1n 0 211.2n {vdd} 213n {vdd}
+ 213.1n 0 227.9n 0 228n {vdd} 229.8n {vdd}
+ 229.9n 0 244.7n 0 244.8n {vdd} 246.6n {vdd}
+ 246.7n 0 261.5n 0 261.6n {vdd} 263.4n {vdd}
+ 263.5n 0)
Vwrite_one2 write_one2 0 PWL(
+ 0n 0 9.5n 0 9.6n {vdd} 11.4n {vdd}
+ 11.5n 0 26.3n 0 26.4n {vdd} 28.2n {vdd}
+ 28.3n 0 43.1n 0 43.2n {vdd} 45n {vdd}
+ 45.1n 0 59.9n 0 60n {vdd} 61.8n {vdd}
+ 61.9n 0 76.7n 0 76.8n {vdd} 78.6n {vdd}
+ 78.7n 0 93.5n 0 93.6n {vdd} 95.4n {vdd}
+ 95.5n 0 110.3n 0 110.4n {vdd} 112.2n {vdd}
+ 112.3n 0 127.1n 0 127.2n {vdd} 129n {vdd}
+ 129.1n 0 135.5n 0 135.6n {vdd} 137.4n {vdd}
+ 137.5n 0 152.3n 0 152.4n {vdd} 154.2n {vdd}
+ 154.3n 0 169.1n 0 169.2n {vdd} 171n {vdd}
+ 171.1n 0 185.9n 0 186n {vdd} 187.8n {vdd}
+ 187.9n 0 202.7n 0 202.8n {vdd} 204.6n {vdd}
+ 204.7n 0 219.5n 0 219.6n {vdd} 221.4n {vdd}
+ 221.5n 0 236.3n 0 236.4n {vdd} 238.2n {vdd}
+ 238.3n 0 253.1n 0 253.2n {vdd} 255n {vdd}
+ 255.1n 0)
Vwrite_zero3 write_zero3 0 PWL(
+ 0n 0 9.5n 0 9.6n {vdd} 11.4n {vdd}
+ 11.5n 0 26.3n 0 26.4n {vdd} 28.2n {vdd}
+ 28.3n 0 43.1n 0 43.2n {vdd} 45n {vdd}
+ 45.1n 0 59.9n 0 60n {vdd} 61.8n {vdd}
+ 61.9n 0 76.7n 0 76.8n {vdd} 78.6n {vdd}
+ 78.7n 0 93.5n 0 93.6n {vdd} 95.4n {vdd}
+ 95.5n 0 110.3n 0 110.4n {vdd} 112.2n {vdd}
+ 112.3n 0 127.1n 0 127.2n {vdd} 129n {vdd}
+ 129.1n 0 135.5n 0 135.6n {vdd} 137.4n {vdd}
+ 137.5n 0 152.3n 0 152.4n {vdd} 154.2n {vdd}
+ 154.3n 0 169.1n 0 169.2n {vdd} 171n {vdd}
+ 171.1n 0 185.9n 0 186n {vdd} 187.8n {vdd}
+ 187.9n 0 202.7n 0 202.8n {vdd} 204.6n {vdd}
+ 204.7n 0 219.5n 0 219.6n {vdd} 221.4n {vdd}
+ 221.5n 0 236.3n 0 236.4n {vdd} 238.2n {vdd}
+ 238.3n 0 253.1n 0 253.2n {vdd} 255n {vdd}
+ 255.1n 0)
Vwrite_one3 write_one3 0 PWL(
+ 0n 0 1.1n 0 1.2n {vdd} 3n {vdd}
+ 3.1n 0 17.9n 0 18n {vdd} 19.8n {vdd}
+ 19.9n 0 34.7n 0 34.8n {vdd} 36.6n {vdd}
+ 36.7n 0 51.5n 0 51.6n {vdd} 53.4n {vdd}
+ 53.5n 0 68.3n 0 68.4n {vdd} 70.2n {vdd}
+ 70.3n 0 85.1n 0 85.2n {vdd} 87n {vdd}
+ 87.1n 0 101.9n 0 102n {vdd} 103.8n {vdd}
+ 103.9n 0 118.7n 0 118.8n {vdd} 120.6n {vdd}
+ 120.7n 0 143.9n 0 144n {vdd} 145.8n {vdd}
+ 145.9n 0 160.7n 0 160.8n {vdd} 162.6n {vdd}
+ 162.7n 0 177.5n 0 177.6n {vdd} 179.4n {vdd}
+ 179.5n 0 194.3n 0 194.4n {vdd} 196.2n {vdd}
+ 196.3n 0 211.1n 0 211.2n {vdd} 213n {vdd}
+ 213.1n 0 227.9n 0 228n {vdd} 229.8n {vdd}
+ 229.9n 0 244.7n 0 244.8n {vdd} 246.6n {vdd}
+ 246.7n 0 261.5n 0 261.6n {vdd} 263.4n {vdd}
+ 263.5n 0)
Vwl0_in wl0_in 0 PWL(
+ 0n 0 1.3n 0 1.4n {vdd} 2.7n {vdd}
+ 2.8n 0 5.5n 0 5.6n {vdd} 7.9n {vdd}
+ 8n 0 135.7n 0 135.8n {vdd} 137.1n {vdd}
+ 137.2n 0 139.9n 0 140n {vdd} 142.3n {vdd}
+ 142.4n 0)
Vwl1_in wl1_in 0 PWL(
+ 0n 0 9.7n 0 9.8n {vdd} 11.1n {vdd}
+ 11.2n 0 13.9n 0 14n {vdd} 16.3n {vdd}
+ 16.4n 0 144.1n 0 144.2n {vdd} 145.5n {vdd}
+ 145.6n 0 148.3n 0 148.4n {vdd} 150.7n {vdd}
+ 150.8n 0)
Vwl2_in wl2_in 0 PWL(
+ 0n 0 18.1n 0 18.2n {vdd} 19.5n {vdd}
+ 19.6n 0 22.3n 0 22.4n {vdd} 24.7n {vdd}
+ 24.8n 0 152.5n 0 152.6n {vdd} 153.9n {vdd}
+ 154n 0 156.7n 0 156.8n {vdd} 159.1n {vdd}
+ 159.2n 0)
Vwl3_in wl3_in 0 PWL(
+ 0n 0 26.5n 0 26.6n {vdd} 27.9n {vdd}
+ 28n 0 30.7n 0 30.8n {vdd} 33.1n {vdd}
+ 33.2n 0 160.9n 0 161n {vdd} 162.3n {vdd}
+ 162.4n 0 165.1n 0 165.2n {vdd} 167.5n {vdd}
+ 167.6n 0)
Vwl4_in wl4_in 0 PWL(
+ 0n 0 34.9n 0 35n {vdd} 36.3n {vdd}
+ 36.4n 0 39.1n 0 39.2n {vdd} 41.5n {vdd}
+ 41.6n 0 169.3n 0 169.4n {vdd} 170.7n {vdd}
+ 170.8n 0 173.5n 0 173.6n {vdd} 175.9n {vdd}
+ 176n 0)
Vwl5_in wl5_in 0 PWL(
+ 0n 0 43.3n 0 43.4n {vdd} 44.7n {vdd}
+ 44.8n 0 47.5n 0 47.6n {vdd} 49.9n {vdd}
+ 50n 0 177.7n 0 177.8n {vdd} 179.1n {vdd}
+ 179.2n 0 181.9n 0 182n {vdd} 184.3n {vdd}
+ 184.4n 0)
Vwl6_in wl6_in 0 PWL(
+ 0n 0 51.7n 0 51.8n {vdd} 53.1n {vdd}
+ 53.2n 0 55.9n 0 56n {vdd} 58.3n {vdd}
+ 58.4n 0 186.1n 0 186.2n {vdd} 187.5n {vdd}
+ 187.6n 0 190.3n 0 190.4n {vdd} 192.7n {vdd}
+ 192.8n 0)
Vwl7_in wl7_in 0 PWL(
+ 0n 0 60.1n 0 60.2n {vdd} 61.5n {vdd}
+ 61.6n 0 64.3n 0 64.4n {vdd} 66.7n {vdd}
+ 66.8n 0 194.5n 0 194.6n {vdd} 195.9n {vdd}
+ 196n 0 198.7n 0 198.8n {vdd} 201.1n {vdd}
+ 201.2n 0)
Vwl8_in wl8_in 0 PWL(
+ 0n 0 68.5n 0 68.6n {vdd} 69.9n {vdd}
+ 70n 0 72.7n 0 72.8n {vdd} 75.1n {vdd}
+ 75.2n 0 202.9n 0 203n {vdd} 204.3n {vdd}
+ 204.4n 0 207.1n 0 207.2n {vdd} 209.5n {vdd}
+ 209.6n 0)
Vwl9_in wl9_in 0 PWL(
+ 0n 0 76.9n 0 77n {vdd} 78.3n {vdd}
+ 78.4n 0 81.1n 0 81.2n {vdd} 83.5n {vdd}
+ 83.6n 0 211.3n 0 211.4n {vdd} 212.7n {vdd}
+ 212.8n 0 215.5n 0 215.6n {vdd} 217.9n {vdd}
+ 218n 0)
Vwl10_in wl10_in 0 PWL(
+ 0n 0 85.3n 0 85.4n {vdd} 86.7n {vdd}
+ 86.8n 0 89.5n 0 89.6n {vdd} 91.9n {vdd}
+ 92n 0 219.7n 0 219.8n {vdd} 221.1n {vdd}
+ 221.2n 0 223.9n 0 224n {vdd} 226.3n {vdd}
+ 226.4n 0)
Vwl11_in wl11_in 0 PWL(
+ 0n 0 93.7n 0 93.8n {vdd} 95.1n {vdd}
+ 95.2n 0 97.9n 0 98n {vdd} 100.3n {vdd}
+ 100.4n 0 228.1n 0 228.2n {vdd} 229.5n {vdd}
+ 229.6n 0 232.3n 0 232.4n {vdd} 234.7n {vdd}
+ 234.8n 0)
Vwl12_in wl12_in 0 PWL(
+ 0n 0 102.1n 0 102.2n {vdd} 103.5n {vdd}
+ 103.6n 0 106.3n 0 106.4n {vdd} 108.7n {vdd}
+ 108.8n 0 236.5n 0 236.6n {vdd} 237.9n {vdd}
+ 238n 0 240.7n 0 240.8n {vdd} 243.1n {vdd}
+ 243.2n 0)
Vwl13_in wl13_in 0 PWL(
+ 0n 0 110.5n 0 110.6n {vdd} 111.9n {vdd}
+ 112n 0 114.7n 0 114.8n {vdd} 117.1n {vdd}
+ 117.2n 0 244.9n 0 245n {vdd} 246.3n {vdd}
+ 246.4n 0 249.1n 0 249.2n {vdd} 251.5n {vdd}
+ 251.6n 0)
Vwl14_in wl14_in 0 PWL(
+ 0n 0 118.9n 0 119n {vdd} 120.3n {vdd}
+ 120.4n 0 123.1n 0 123.2n {vdd} 125.5n {vdd}
+ 125.6n 0 253.3n 0 253.4n {vdd} 254.7n {vdd}
+ 254.8n 0 257.5n 0 257.6n {vdd} 259.9n {vdd}
+ 260n 0)
Vwl15_in wl15_in 0 PWL(
+ 0n 0 127.3n 0 127.4n {vdd} 128.7n {vdd}
+ 128.8n 0 131.5n 0 131.6n {vdd} 133.9n {vdd}
+ 134n 0 261.7n 0 261.8n {vdd} 263.1n {vdd}
+ 263.2n 0 265.9n 0 266n {vdd} 268.3n {vdd}
+ 268.4n 0)

.options interp
.control
set num_threads=1
tran 100p 269.8n
wrdata array.txt v(wl0) v(wl1) v(wl2) v(wl3) v(wl4) v(wl5) v(wl6) v(wl7) v(wl8) v(wl9) v(wl10) v(wl11) v(wl12) v(wl13) v(wl14) v(wl15) v(bl0) v(blb0) v(sense_p0) v(sense_n0) v(bl1) v(blb1) v(sense_p1) v(sense_n1) v(bl2) v(blb2) v(sense_p2) v(sense_n2) v(bl3) v(blb3) v(sense_p3) v(sense_n3) v(vdd)
.endc
.end
