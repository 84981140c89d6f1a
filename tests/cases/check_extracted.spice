* thoram_bitcell, extracted by Magic
.subckt thoram_bitcell BL BLB WL VDDC VSS
X0 VSS q qb VSS sky130_fd_pr__nfet_01v8 ad=0.165 pd=1.7 as=0.08555 ps=0.88 w=0.55 l=0.15
X1 BL WL q VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.08555 ps=0.88 w=0.42 l=0.15
X2 q qb VDDC VDDC sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1113 ps=1.37 w=0.42 l=0.15
X3 qb WL BLB VSS sky130_fd_pr__nfet_01v8 ad=0.08555 pd=0.88 as=0.1113 ps=1.37 w=0.42 l=0.15
X4 VDDC q qb VDDC sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1218 ps=1.42 w=0.42 l=0.15
X5 q qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.08555 pd=0.88 as=0.14575 ps=1.63 w=0.55 l=0.15
Cw0 BL VSS 4.277e-16
.ends thoram_bitcell
