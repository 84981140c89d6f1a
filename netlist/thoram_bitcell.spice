* thoram_bitcell schematic, written by `thoram netlist` from design/thoram_bitcell.toml; do not edit
.subckt thoram_bitcell BL BLB WL VDDC VSS
XPG1 BL WL q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.175 AD=0.1134 AS=0.083875 PD=1.38 PS=0.87
XPD1 q qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.545 L=0.15 AD=0.083875 AS=0.1526 PD=0.87 PS=1.65
XPU1 q qb VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.43 L=0.21 AD=0.11395 AS=0.1204 PD=1.39 PS=1.42
XPG2 BLB WL qb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.175 AD=0.1134 AS=0.083875 PD=1.38 PS=0.87
XPD2 qb q VSS VSS sky130_fd_pr__nfet_01v8 W=0.545 L=0.15 AD=0.083875 AS=0.1635 PD=0.87 PS=1.69
XPU2 qb q VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.43 L=0.21 AD=0.11395 AS=0.1204 PD=1.39 PS=1.42
.ends
