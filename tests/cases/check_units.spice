* thoram_bitcell with unit suffixes, m= and nf=, continuation lines and other net names
.subckt thoram_bitcell bl_a blb_a wl_a vddc_a vss_a
XPG1 bl_a wl_a n1 vss_a sky130_fd_pr__nfet_01v8
+ W=420n L=150n
XPD1 n1 n2 vss_a vss_a sky130_fd_pr__nfet_01v8 w=0.275u l=0.15u m=2
XPU1 n1 n2 vddc_a vddc_a sky130_fd_pr__pfet_01v8 W = 0.42 L = 0.15 nf=2 ; W is the total of both fingers
XPG2 blb_a wl_a n2 vss_a sky130_fd_pr__nfet_01v8 W=4.2e-7 L=1.5e-7
XPD2 n2 n1 vss_a vss_a sky130_fd_pr__nfet_01v8
* a comment between a device and its continuation
+ W=0.55um
+ L=0.15um
XPU2 n2 n1 vddc_a vddc_a sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 M=1
.ends
