* thoram_tile3x3 schematic, written by `thoram netlist`; do not edit
.subckt thoram_tile3x3 BL0 BLB0 VDDC0 BL1 BLB1 VDDC1 BL2 BLB2 VDDC2 WL0 WL1 WL2 VSS
Xr0c0 BL0 BLB0 WL0 VDDC0 VSS thoram_bitcell
Xr0c1 BL1 BLB1 WL0 VDDC1 VSS thoram_bitcell
Xr0c2 BL2 BLB2 WL0 VDDC2 VSS thoram_bitcell
Xr1c0 BL0 BLB0 WL1 VDDC0 VSS thoram_bitcell
Xr1c1 BL1 BLB1 WL1 VDDC1 VSS thoram_bitcell
Xr1c2 BL2 BLB2 WL1 VDDC2 VSS thoram_bitcell
Xr2c0 BL0 BLB0 WL2 VDDC0 VSS thoram_bitcell
Xr2c1 BL1 BLB1 WL2 VDDC1 VSS thoram_bitcell
Xr2c2 BL2 BLB2 WL2 VDDC2 VSS thoram_bitcell
.ends
