* thoram_bitcell schematic, written by `thoram netlist` from design/thoram_bitcell.toml; do not edit
.subckt thoram_bitcell BL BLB WL VDDC VSS
XPG1 BL WL q VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.175 AD=0.1134 AS=0.077 PD=1.38 PS=0.815
XPD1 q qb VSS VSS sky130_fd_pr__nfet_01v8 W=0.49 L=0.15 AD=0.077 AS=0.1372 PD=0.815 PS=1.54
XPU1 q qb VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.175 AD=0.1134 AS=0.1176 PD=1.38 PS=1.4
XPG2 BLB WL qb VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.175 AD=0.1134 AS=0.077 PD=1.38 PS=0.815
XPD2 qb q VSS VSS sky130_fd_pr__nfet_01v8 W=0.49 L=0.15 AD=0.077 AS=0.147 PD=0.815 PS=1.58
XPU2 qb q VDDC VDDC sky130_fd_pr__pfet_01v8 W=0.42 L=0.175 AD=0.1134 AS=0.1176 PD=1.38 PS=1.4
.ends
