* thoram_bitcell, extracted by Magic
.subckt thoram_bitcell BL BLB WL VDDC VSS
X0 BL WL q VSS sky130_fd_pr__nfet_01v8 ad=0.1113 pd=1.37 as=0.10645 ps=1.02 w=0.42 l=0.15
X1 qb WL BLB VSS sky130_fd_pr__nfet_01v8 ad=0.10645 pd=1.02 as=0.1113 ps=1.37 w=0.42 l=0.15
X2 VSS q qb VSS sky130_fd_pr__nfet_01v8 ad=0.195 pd=1.9 as=0.10645 ps=1.02 w=0.65 l=0.15
X3 q qb VDDC VDDC sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
X4 q qb VSS VSS sky130_fd_pr__nfet_01v8 ad=0.10645 pd=1.02 as=0.17225 ps=1.83 w=0.65 l=0.15
X5 VDDC q qb VDDC sky130_fd_pr__pfet_01v8 ad=0.1113 pd=1.37 as=0.1113 ps=1.37 w=0.42 l=0.25
Cw0 BL VSS 4.8547e-16
Cw1 BL WL 1.0968e-16
Cw2 BL q 2.545e-17
Cw3 BL qb 1.74e-18
Cw4 BLB VDDC 6.29e-17
Cw5 BLB VSS 2.2464e-16
Cw6 BLB WL 1.3281e-16
Cw7 BLB q 4.95e-18
Cw8 BLB qb 2.696e-17
Cw9 VDDC VSS 1.13504e-15
Cw10 VDDC WL 4.2741e-16
Cw11 VDDC q 2.333e-16
Cw12 VDDC qb 1.9111e-16
Cw13 VSS WL 6.4002e-16
Cw14 VSS q 2.3635e-16
Cw15 VSS qb 2.4556e-16
Cw16 WL q 1.1522e-16
Cw17 WL qb 1.1722e-16
Cw18 q qb 1.0067e-16
.ends thoram_bitcell
