* thoram_column16 schematic, written by `thoram netlist`; do not edit
.subckt thoram_column16 BL BLB VDDC WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS
Xr0c0 BL BLB WL0 VDDC VSS thoram_bitcell
Xr1c0 BL BLB WL1 VDDC VSS thoram_bitcell
Xr2c0 BL BLB WL2 VDDC VSS thoram_bitcell
Xr3c0 BL BLB WL3 VDDC VSS thoram_bitcell
Xr4c0 BL BLB WL4 VDDC VSS thoram_bitcell
Xr5c0 BL BLB WL5 VDDC VSS thoram_bitcell
Xr6c0 BL BLB WL6 VDDC VSS thoram_bitcell
Xr7c0 BL BLB WL7 VDDC VSS thoram_bitcell
Xr8c0 BL BLB WL8 VDDC VSS thoram_bitcell
Xr9c0 BL BLB WL9 VDDC VSS thoram_bitcell
Xr10c0 BL BLB WL10 VDDC VSS thoram_bitcell
Xr11c0 BL BLB WL11 VDDC VSS thoram_bitcell
Xr12c0 BL BLB WL12 VDDC VSS thoram_bitcell
Xr13c0 BL BLB WL13 VDDC VSS thoram_bitcell
Xr14c0 BL BLB WL14 VDDC VSS thoram_bitcell
Xr15c0 BL BLB WL15 VDDC VSS thoram_bitcell
.ends
