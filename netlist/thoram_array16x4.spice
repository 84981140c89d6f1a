* thoram_array16x4 schematic, written by `thoram netlist`; do not edit
.subckt thoram_array16x4 BL0 BLB0 VDDC0 BL1 BLB1 VDDC1 BL2 BLB2 VDDC2 BL3 BLB3 VDDC3 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS V1 V2 V3 V4 S1B0 S2B0 S3B0 S4B0 S1B1 S2B1 S3B1 S4B1 S1B2 S2B2 S3B2 S4B2 S1B3 S2B3 S3B3 S4B3
Xr0c0 BL0 BLB0 WL0 VDDC0 VSS thoram_bitcell
Xr0c1 BL1 BLB1 WL0 VDDC1 VSS thoram_bitcell
Xr0c2 BL2 BLB2 WL0 VDDC2 VSS thoram_bitcell
Xr0c3 BL3 BLB3 WL0 VDDC3 VSS thoram_bitcell
Xr1c0 BL0 BLB0 WL1 VDDC0 VSS thoram_bitcell
Xr1c1 BL1 BLB1 WL1 VDDC1 VSS thoram_bitcell
Xr1c2 BL2 BLB2 WL1 VDDC2 VSS thoram_bitcell
Xr1c3 BL3 BLB3 WL1 VDDC3 VSS thoram_bitcell
Xr2c0 BL0 BLB0 WL2 VDDC0 VSS thoram_bitcell
Xr2c1 BL1 BLB1 WL2 VDDC1 VSS thoram_bitcell
Xr2c2 BL2 BLB2 WL2 VDDC2 VSS thoram_bitcell
Xr2c3 BL3 BLB3 WL2 VDDC3 VSS thoram_bitcell
Xr3c0 BL0 BLB0 WL3 VDDC0 VSS thoram_bitcell
Xr3c1 BL1 BLB1 WL3 VDDC1 VSS thoram_bitcell
Xr3c2 BL2 BLB2 WL3 VDDC2 VSS thoram_bitcell
Xr3c3 BL3 BLB3 WL3 VDDC3 VSS thoram_bitcell
Xr4c0 BL0 BLB0 WL4 VDDC0 VSS thoram_bitcell
Xr4c1 BL1 BLB1 WL4 VDDC1 VSS thoram_bitcell
Xr4c2 BL2 BLB2 WL4 VDDC2 VSS thoram_bitcell
Xr4c3 BL3 BLB3 WL4 VDDC3 VSS thoram_bitcell
Xr5c0 BL0 BLB0 WL5 VDDC0 VSS thoram_bitcell
Xr5c1 BL1 BLB1 WL5 VDDC1 VSS thoram_bitcell
Xr5c2 BL2 BLB2 WL5 VDDC2 VSS thoram_bitcell
Xr5c3 BL3 BLB3 WL5 VDDC3 VSS thoram_bitcell
Xr6c0 BL0 BLB0 WL6 VDDC0 VSS thoram_bitcell
Xr6c1 BL1 BLB1 WL6 VDDC1 VSS thoram_bitcell
Xr6c2 BL2 BLB2 WL6 VDDC2 VSS thoram_bitcell
Xr6c3 BL3 BLB3 WL6 VDDC3 VSS thoram_bitcell
Xr7c0 BL0 BLB0 WL7 VDDC0 VSS thoram_bitcell
Xr7c1 BL1 BLB1 WL7 VDDC1 VSS thoram_bitcell
Xr7c2 BL2 BLB2 WL7 VDDC2 VSS thoram_bitcell
Xr7c3 BL3 BLB3 WL7 VDDC3 VSS thoram_bitcell
Xr8c0 BL0 BLB0 WL8 VDDC0 VSS thoram_bitcell
Xr8c1 BL1 BLB1 WL8 VDDC1 VSS thoram_bitcell
Xr8c2 BL2 BLB2 WL8 VDDC2 VSS thoram_bitcell
Xr8c3 BL3 BLB3 WL8 VDDC3 VSS thoram_bitcell
Xr9c0 BL0 BLB0 WL9 VDDC0 VSS thoram_bitcell
Xr9c1 BL1 BLB1 WL9 VDDC1 VSS thoram_bitcell
Xr9c2 BL2 BLB2 WL9 VDDC2 VSS thoram_bitcell
Xr9c3 BL3 BLB3 WL9 VDDC3 VSS thoram_bitcell
Xr10c0 BL0 BLB0 WL10 VDDC0 VSS thoram_bitcell
Xr10c1 BL1 BLB1 WL10 VDDC1 VSS thoram_bitcell
Xr10c2 BL2 BLB2 WL10 VDDC2 VSS thoram_bitcell
Xr10c3 BL3 BLB3 WL10 VDDC3 VSS thoram_bitcell
Xr11c0 BL0 BLB0 WL11 VDDC0 VSS thoram_bitcell
Xr11c1 BL1 BLB1 WL11 VDDC1 VSS thoram_bitcell
Xr11c2 BL2 BLB2 WL11 VDDC2 VSS thoram_bitcell
Xr11c3 BL3 BLB3 WL11 VDDC3 VSS thoram_bitcell
Xr12c0 BL0 BLB0 WL12 VDDC0 VSS thoram_bitcell
Xr12c1 BL1 BLB1 WL12 VDDC1 VSS thoram_bitcell
Xr12c2 BL2 BLB2 WL12 VDDC2 VSS thoram_bitcell
Xr12c3 BL3 BLB3 WL12 VDDC3 VSS thoram_bitcell
Xr13c0 BL0 BLB0 WL13 VDDC0 VSS thoram_bitcell
Xr13c1 BL1 BLB1 WL13 VDDC1 VSS thoram_bitcell
Xr13c2 BL2 BLB2 WL13 VDDC2 VSS thoram_bitcell
Xr13c3 BL3 BLB3 WL13 VDDC3 VSS thoram_bitcell
Xr14c0 BL0 BLB0 WL14 VDDC0 VSS thoram_bitcell
Xr14c1 BL1 BLB1 WL14 VDDC1 VSS thoram_bitcell
Xr14c2 BL2 BLB2 WL14 VDDC2 VSS thoram_bitcell
Xr14c3 BL3 BLB3 WL14 VDDC3 VSS thoram_bitcell
Xr15c0 BL0 BLB0 WL15 VDDC0 VSS thoram_bitcell
Xr15c1 BL1 BLB1 WL15 VDDC1 VSS thoram_bitcell
Xr15c2 BL2 BLB2 WL15 VDDC2 VSS thoram_bitcell
Xr15c3 BL3 BLB3 WL15 VDDC3 VSS thoram_bitcell
Xs0 V1 V2 V3 V4 S1B0 S2B0 S3B0 S4B0 VDDC0 VSS thoram_colswitch
Xs1 V1 V2 V3 V4 S1B1 S2B1 S3B1 S4B1 VDDC1 VSS thoram_colswitch
Xs2 V1 V2 V3 V4 S1B2 S2B2 S3B2 S4B2 VDDC2 VSS thoram_colswitch
Xs3 V1 V2 V3 V4 S1B3 S2B3 S3B3 S4B3 VDDC3 VSS thoram_colswitch
.ends
