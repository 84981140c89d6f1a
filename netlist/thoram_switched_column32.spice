* thoram_switched_column32 schematic, written by `thoram netlist`; do not edit
.subckt thoram_switched_column32 BL BLB VDDC WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 WL16 WL17 WL18 WL19 WL20 WL21 WL22 WL23 WL24 WL25 WL26 WL27 WL28 WL29 WL30 WL31 VSS V1 V2 V3 V4 S1B S2B S3B S4B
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
Xr16c0 BL BLB WL16 VDDC VSS thoram_bitcell
Xr17c0 BL BLB WL17 VDDC VSS thoram_bitcell
Xr18c0 BL BLB WL18 VDDC VSS thoram_bitcell
Xr19c0 BL BLB WL19 VDDC VSS thoram_bitcell
Xr20c0 BL BLB WL20 VDDC VSS thoram_bitcell
Xr21c0 BL BLB WL21 VDDC VSS thoram_bitcell
Xr22c0 BL BLB WL22 VDDC VSS thoram_bitcell
Xr23c0 BL BLB WL23 VDDC VSS thoram_bitcell
Xr24c0 BL BLB WL24 VDDC VSS thoram_bitcell
Xr25c0 BL BLB WL25 VDDC VSS thoram_bitcell
Xr26c0 BL BLB WL26 VDDC VSS thoram_bitcell
Xr27c0 BL BLB WL27 VDDC VSS thoram_bitcell
Xr28c0 BL BLB WL28 VDDC VSS thoram_bitcell
Xr29c0 BL BLB WL29 VDDC VSS thoram_bitcell
Xr30c0 BL BLB WL30 VDDC VSS thoram_bitcell
Xr31c0 BL BLB WL31 VDDC VSS thoram_bitcell
Xswitch V1 V2 V3 V4 S1B S2B S3B S4B VDDC VSS thoram_colswitch
.ends
