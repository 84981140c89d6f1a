* thoram_colswitch schematic, written by `thoram netlist` from design/thoram_colswitch.toml; do not edit
.subckt thoram_colswitch V1 V2 V3 V4 S1B S2B S3B S4B VDDC VSS
XSV1 VDDC S1B V1 V4 sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 AD=0.1176 AS=0.2394 PD=1.12 PS=2.25
XSV2 VDDC S2B V2 V4 sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 AD=0.1176 AS=0.2394 PD=1.12 PS=2.25
XSV3 VDDC S3B V3 V4 sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 AD=0.1176 AS=0.2394 PD=1.12 PS=2.25
XSV4 VDDC S4B V4 V4 sky130_fd_pr__pfet_01v8 W=0.84 L=0.35 AD=0.1176 AS=0.2394 PD=1.12 PS=2.25
.ends
