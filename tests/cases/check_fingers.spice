* thoram_bitcell with every device split into two fingers of half the width
.subckt thoram_bitcell BL BLB WL VDDC VSS
XPG1a BL WL q VSS sky130_fd_pr__nfet_01v8 W=0.21 L=0.15
XPG1b q WL BL VSS sky130_fd_pr__nfet_01v8 W=0.21 L=0.15
XPD1a q qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.275 L=0.15
XPD1b VSS qb q VSS sky130_fd_pr__nfet_01v8 W=0.275 L=0.15
XPU1a q qb VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.21 L=0.15
XPU1b q qb VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.21 L=0.15
XPG2a BLB WL qb VSS sky130_fd_pr__nfet_01v8 W=0.21 L=0.15
XPG2b BLB WL qb VSS sky130_fd_pr__nfet_01v8 W=0.21 L=0.15
XPD2a qb q VSS VSS sky130_fd_pr__nfet_01v8 W=0.275 L=0.15
XPD2b qb q VSS VSS sky130_fd_pr__nfet_01v8 W=0.275 L=0.15
XPU2a qb q VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.21 L=0.15
XPU2b qb q VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.21 L=0.15
.ends
