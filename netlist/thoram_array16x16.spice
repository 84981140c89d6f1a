* thoram_array16x16 schematic, written by `thoram netlist`; do not edit
.subckt thoram_array16x16 BL0 BLB0 VDDC0 BL1 BLB1 VDDC1 BL2 BLB2 VDDC2 BL3 BLB3 VDDC3 BL4 BLB4 VDDC4 BL5 BLB5 VDDC5 BL6 BLB6 VDDC6 BL7 BLB7 VDDC7 BL8 BLB8 VDDC8 BL9 BLB9 VDDC9 BL10 BLB10 VDDC10 BL11 BLB11 VDDC11 BL12 BLB12 VDDC12 BL13 BLB13 VDDC13 BL14 BLB14 VDDC14 BL15 BLB15 VDDC15 WL0 WL1 WL2 WL3 WL4 WL5 WL6 WL7 WL8 WL9 WL10 WL11 WL12 WL13 WL14 WL15 VSS V1 V2 V3 V4 S1B0 S2B0 S3B0 S4B0 S1B1 S2B1 S3B1 S4B1 S1B2 S2B2 S3B2 S4B2 S1B3 S2B3 S3B3 S4B3 S1B4 S2B4 S3B4 S4B4 S1B5 S2B5 S3B5 S4B5 S1B6 S2B6 S3B6 S4B6 S1B7 S2B7 S3B7 S4B7 S1B8 S2B8 S3B8 S4B8 S1B9 S2B9 S3B9 S4B9 S1B10 S2B10 S3B10 S4B10 S1B11 S2B11 S3B11 S4B11 S1B12 S2B12 S3B12 S4B12 S1B13 S2B13 S3B13 S4B13 S1B14 S2B14 S3B14 S4B14 S1B15 S2B15 S3B15 S4B15
Xr0c0 BL0 BLB0 WL0 VDDC0 VSS thoram_bitcell
Xr0c1 BL1 BLB1 WL0 VDDC1 VSS thoram_bitcell
Xr0c2 BL2 BLB2 WL0 VDDC2 VSS thoram_bitcell
Xr0c3 BL3 BLB3 WL0 VDDC3 VSS thoram_bitcell
Xr0c4 BL4 BLB4 WL0 VDDC4 VSS thoram_bitcell
Xr0c5 BL5 BLB5 WL0 VDDC5 VSS thoram_bitcell
Xr0c6 BL6 BLB6 WL0 VDDC6 VSS thoram_bitcell
Xr0c7 BL7 BLB7 WL0 VDDC7 VSS thoram_bitcell
Xr0c8 BL8 BLB8 WL0 VDDC8 VSS thoram_bitcell
Xr0c9 BL9 BLB9 WL0 VDDC9 VSS thoram_bitcell
Xr0c10 BL10 BLB10 WL0 VDDC10 VSS thoram_bitcell
Xr0c11 BL11 BLB11 WL0 VDDC11 VSS thoram_bitcell
Xr0c12 BL12 BLB12 WL0 VDDC12 VSS thoram_bitcell
Xr0c13 BL13 BLB13 WL0 VDDC13 VSS thoram_bitcell
Xr0c14 BL14 BLB14 WL0 VDDC14 VSS thoram_bitcell
Xr0c15 BL15 BLB15 WL0 VDDC15 VSS thoram_bitcell
Xr1c0 BL0 BLB0 WL1 VDDC0 VSS thoram_bitcell
Xr1c1 BL1 BLB1 WL1 VDDC1 VSS thoram_bitcell
Xr1c2 BL2 BLB2 WL1 VDDC2 VSS thoram_bitcell
Xr1c3 BL3 BLB3 WL1 VDDC3 VSS thoram_bitcell
Xr1c4 BL4 BLB4 WL1 VDDC4 VSS thoram_bitcell
Xr1c5 BL5 BLB5 WL1 VDDC5 VSS thoram_bitcell
Xr1c6 BL6 BLB6 WL1 VDDC6 VSS thoram_bitcell
Xr1c7 BL7 BLB7 WL1 VDDC7 VSS thoram_bitcell
Xr1c8 BL8 BLB8 WL1 VDDC8 VSS thoram_bitcell
Xr1c9 BL9 BLB9 WL1 VDDC9 VSS thoram_bitcell
Xr1c10 BL10 BLB10 WL1 VDDC10 VSS thoram_bitcell
Xr1c11 BL11 BLB11 WL1 VDDC11 VSS thoram_bitcell
Xr1c12 BL12 BLB12 WL1 VDDC12 VSS thoram_bitcell
Xr1c13 BL13 BLB13 WL1 VDDC13 VSS thoram_bitcell
Xr1c14 BL14 BLB14 WL1 VDDC14 VSS thoram_bitcell
Xr1c15 BL15 BLB15 WL1 VDDC15 VSS thoram_bitcell
Xr2c0 BL0 BLB0 WL2 VDDC0 VSS thoram_bitcell
Xr2c1 BL1 BLB1 WL2 VDDC1 VSS thoram_bitcell
Xr2c2 BL2 BLB2 WL2 VDDC2 VSS thoram_bitcell
Xr2c3 BL3 BLB3 WL2 VDDC3 VSS thoram_bitcell
Xr2c4 BL4 BLB4 WL2 VDDC4 VSS thoram_bitcell
Xr2c5 BL5 BLB5 WL2 VDDC5 VSS thoram_bitcell
Xr2c6 BL6 BLB6 WL2 VDDC6 VSS thoram_bitcell
Xr2c7 BL7 BLB7 WL2 VDDC7 VSS thoram_bitcell
Xr2c8 BL8 BLB8 WL2 VDDC8 VSS thoram_bitcell
Xr2c9 BL9 BLB9 WL2 VDDC9 VSS thoram_bitcell
Xr2c10 BL10 BLB10 WL2 VDDC10 VSS thoram_bitcell
Xr2c11 BL11 BLB11 WL2 VDDC11 VSS thoram_bitcell
Xr2c12 BL12 BLB12 WL2 VDDC12 VSS thoram_bitcell
Xr2c13 BL13 BLB13 WL2 VDDC13 VSS thoram_bitcell
Xr2c14 BL14 BLB14 WL2 VDDC14 VSS thoram_bitcell
Xr2c15 BL15 BLB15 WL2 VDDC15 VSS thoram_bitcell
Xr3c0 BL0 BLB0 WL3 VDDC0 VSS thoram_bitcell
Xr3c1 BL1 BLB1 WL3 VDDC1 VSS thoram_bitcell
Xr3c2 BL2 BLB2 WL3 VDDC2 VSS thoram_bitcell
Xr3c3 BL3 BLB3 WL3 VDDC3 VSS thoram_bitcell
Xr3c4 BL4 BLB4 WL3 VDDC4 VSS thoram_bitcell
Xr3c5 BL5 BLB5 WL3 VDDC5 VSS thoram_bitcell
Xr3c6 BL6 BLB6 WL3 VDDC6 VSS thoram_bitcell
Xr3c7 BL7 BLB7 WL3 VDDC7 VSS thoram_bitcell
Xr3c8 BL8 BLB8 WL3 VDDC8 VSS thoram_bitcell
Xr3c9 BL9 BLB9 WL3 VDDC9 VSS thoram_bitcell
Xr3c10 BL10 BLB10 WL3 VDDC10 VSS thoram_bitcell
Xr3c11 BL11 BLB11 WL3 VDDC11 VSS thoram_bitcell
Xr3c12 BL12 BLB12 WL3 VDDC12 VSS thoram_bitcell
Xr3c13 BL13 BLB13 WL3 VDDC13 VSS thoram_bitcell
Xr3c14 BL14 BLB14 WL3 VDDC14 VSS thoram_bitcell
Xr3c15 BL15 BLB15 WL3 VDDC15 VSS thoram_bitcell
Xr4c0 BL0 BLB0 WL4 VDDC0 VSS thoram_bitcell
Xr4c1 BL1 BLB1 WL4 VDDC1 VSS thoram_bitcell
Xr4c2 BL2 BLB2 WL4 VDDC2 VSS thoram_bitcell
Xr4c3 BL3 BLB3 WL4 VDDC3 VSS thoram_bitcell
Xr4c4 BL4 BLB4 WL4 VDDC4 VSS thoram_bitcell
Xr4c5 BL5 BLB5 WL4 VDDC5 VSS thoram_bitcell
Xr4c6 BL6 BLB6 WL4 VDDC6 VSS thoram_bitcell
Xr4c7 BL7 BLB7 WL4 VDDC7 VSS thoram_bitcell
Xr4c8 BL8 BLB8 WL4 VDDC8 VSS thoram_bitcell
Xr4c9 BL9 BLB9 WL4 VDDC9 VSS thoram_bitcell
Xr4c10 BL10 BLB10 WL4 VDDC10 VSS thoram_bitcell
Xr4c11 BL11 BLB11 WL4 VDDC11 VSS thoram_bitcell
Xr4c12 BL12 BLB12 WL4 VDDC12 VSS thoram_bitcell
Xr4c13 BL13 BLB13 WL4 VDDC13 VSS thoram_bitcell
Xr4c14 BL14 BLB14 WL4 VDDC14 VSS thoram_bitcell
Xr4c15 BL15 BLB15 WL4 VDDC15 VSS thoram_bitcell
Xr5c0 BL0 BLB0 WL5 VDDC0 VSS thoram_bitcell
Xr5c1 BL1 BLB1 WL5 VDDC1 VSS thoram_bitcell
Xr5c2 BL2 BLB2 WL5 VDDC2 VSS thoram_bitcell
Xr5c3 BL3 BLB3 WL5 VDDC3 VSS thoram_bitcell
Xr5c4 BL4 BLB4 WL5 VDDC4 VSS thoram_bitcell
Xr5c5 BL5 BLB5 WL5 VDDC5 VSS thoram_bitcell
Xr5c6 BL6 BLB6 WL5 VDDC6 VSS thoram_bitcell
Xr5c7 BL7 BLB7 WL5 VDDC7 VSS thoram_bitcell
Xr5c8 BL8 BLB8 WL5 VDDC8 VSS thoram_bitcell
Xr5c9 BL9 BLB9 WL5 VDDC9 VSS thoram_bitcell
Xr5c10 BL10 BLB10 WL5 VDDC10 VSS thoram_bitcell
Xr5c11 BL11 BLB11 WL5 VDDC11 VSS thoram_bitcell
Xr5c12 BL12 BLB12 WL5 VDDC12 VSS thoram_bitcell
Xr5c13 BL13 BLB13 WL5 VDDC13 VSS thoram_bitcell
Xr5c14 BL14 BLB14 WL5 VDDC14 VSS thoram_bitcell
Xr5c15 BL15 BLB15 WL5 VDDC15 VSS thoram_bitcell
Xr6c0 BL0 BLB0 WL6 VDDC0 VSS thoram_bitcell
Xr6c1 BL1 BLB1 WL6 VDDC1 VSS thoram_bitcell
Xr6c2 BL2 BLB2 WL6 VDDC2 VSS thoram_bitcell
Xr6c3 BL3 BLB3 WL6 VDDC3 VSS thoram_bitcell
Xr6c4 BL4 BLB4 WL6 VDDC4 VSS thoram_bitcell
Xr6c5 BL5 BLB5 WL6 VDDC5 VSS thoram_bitcell
Xr6c6 BL6 BLB6 WL6 VDDC6 VSS thoram_bitcell
Xr6c7 BL7 BLB7 WL6 VDDC7 VSS thoram_bitcell
Xr6c8 BL8 BLB8 WL6 VDDC8 VSS thoram_bitcell
Xr6c9 BL9 BLB9 WL6 VDDC9 VSS thoram_bitcell
Xr6c10 BL10 BLB10 WL6 VDDC10 VSS thoram_bitcell
Xr6c11 BL11 BLB11 WL6 VDDC11 VSS thoram_bitcell
Xr6c12 BL12 BLB12 WL6 VDDC12 VSS thoram_bitcell
Xr6c13 BL13 BLB13 WL6 VDDC13 VSS thoram_bitcell
Xr6c14 BL14 BLB14 WL6 VDDC14 VSS thoram_bitcell
Xr6c15 BL15 BLB15 WL6 VDDC15 VSS thoram_bitcell
Xr7c0 BL0 BLB0 WL7 VDDC0 VSS thoram_bitcell
Xr7c1 BL1 BLB1 WL7 VDDC1 VSS thoram_bitcell
Xr7c2 BL2 BLB2 WL7 VDDC2 VSS thoram_bitcell
Xr7c3 BL3 BLB3 WL7 VDDC3 VSS thoram_bitcell
Xr7c4 BL4 BLB4 WL7 VDDC4 VSS thoram_bitcell
Xr7c5 BL5 BLB5 WL7 VDDC5 VSS thoram_bitcell
Xr7c6 BL6 BLB6 WL7 VDDC6 VSS thoram_bitcell
Xr7c7 BL7 BLB7 WL7 VDDC7 VSS thoram_bitcell
Xr7c8 BL8 BLB8 WL7 VDDC8 VSS thoram_bitcell
Xr7c9 BL9 BLB9 WL7 VDDC9 VSS thoram_bitcell
Xr7c10 BL10 BLB10 WL7 VDDC10 VSS thoram_bitcell
Xr7c11 BL11 BLB11 WL7 VDDC11 VSS thoram_bitcell
Xr7c12 BL12 BLB12 WL7 VDDC12 VSS thoram_bitcell
Xr7c13 BL13 BLB13 WL7 VDDC13 VSS thoram_bitcell
Xr7c14 BL14 BLB14 WL7 VDDC14 VSS thoram_bitcell
Xr7c15 BL15 BLB15 WL7 VDDC15 VSS thoram_bitcell
Xr8c0 BL0 BLB0 WL8 VDDC0 VSS thoram_bitcell
Xr8c1 BL1 BLB1 WL8 VDDC1 VSS thoram_bitcell
Xr8c2 BL2 BLB2 WL8 VDDC2 VSS thoram_bitcell
Xr8c3 BL3 BLB3 WL8 VDDC3 VSS thoram_bitcell
Xr8c4 BL4 BLB4 WL8 VDDC4 VSS thoram_bitcell
Xr8c5 BL5 BLB5 WL8 VDDC5 VSS thoram_bitcell
Xr8c6 BL6 BLB6 WL8 VDDC6 VSS thoram_bitcell
Xr8c7 BL7 BLB7 WL8 VDDC7 VSS thoram_bitcell
Xr8c8 BL8 BLB8 WL8 VDDC8 VSS thoram_bitcell
Xr8c9 BL9 BLB9 WL8 VDDC9 VSS thoram_bitcell
Xr8c10 BL10 BLB10 WL8 VDDC10 VSS thoram_bitcell
Xr8c11 BL11 BLB11 WL8 VDDC11 VSS thoram_bitcell
Xr8c12 BL12 BLB12 WL8 VDDC12 VSS thoram_bitcell
Xr8c13 BL13 BLB13 WL8 VDDC13 VSS thoram_bitcell
Xr8c14 BL14 BLB14 WL8 VDDC14 VSS thoram_bitcell
Xr8c15 BL15 BLB15 WL8 VDDC15 VSS thoram_bitcell
Xr9c0 BL0 BLB0 WL9 VDDC0 VSS thoram_bitcell
Xr9c1 BL1 BLB1 WL9 VDDC1 VSS thoram_bitcell
Xr9c2 BL2 BLB2 WL9 VDDC2 VSS thoram_bitcell
Xr9c3 BL3 BLB3 WL9 VDDC3 VSS thoram_bitcell
Xr9c4 BL4 BLB4 WL9 VDDC4 VSS thoram_bitcell
Xr9c5 BL5 BLB5 WL9 VDDC5 VSS thoram_bitcell
Xr9c6 BL6 BLB6 WL9 VDDC6 VSS thoram_bitcell
Xr9c7 BL7 BLB7 WL9 VDDC7 VSS thoram_bitcell
Xr9c8 BL8 BLB8 WL9 VDDC8 VSS thoram_bitcell
Xr9c9 BL9 BLB9 WL9 VDDC9 VSS thoram_bitcell
Xr9c10 BL10 BLB10 WL9 VDDC10 VSS thoram_bitcell
Xr9c11 BL11 BLB11 WL9 VDDC11 VSS thoram_bitcell
Xr9c12 BL12 BLB12 WL9 VDDC12 VSS thoram_bitcell
Xr9c13 BL13 BLB13 WL9 VDDC13 VSS thoram_bitcell
Xr9c14 BL14 BLB14 WL9 VDDC14 VSS thoram_bitcell
Xr9c15 BL15 BLB15 WL9 VDDC15 VSS thoram_bitcell
Xr10c0 BL0 BLB0 WL10 VDDC0 VSS thoram_bitcell
Xr10c1 BL1 BLB1 WL10 VDDC1 VSS thoram_bitcell
Xr10c2 BL2 BLB2 WL10 VDDC2 VSS thoram_bitcell
Xr10c3 BL3 BLB3 WL10 VDDC3 VSS thoram_bitcell
Xr10c4 BL4 BLB4 WL10 VDDC4 VSS thoram_bitcell
Xr10c5 BL5 BLB5 WL10 VDDC5 VSS thoram_bitcell
Xr10c6 BL6 BLB6 WL10 VDDC6 VSS thoram_bitcell
Xr10c7 BL7 BLB7 WL10 VDDC7 VSS thoram_bitcell
Xr10c8 BL8 BLB8 WL10 VDDC8 VSS thoram_bitcell
Xr10c9 BL9 BLB9 WL10 VDDC9 VSS thoram_bitcell
Xr10c10 BL10 BLB10 WL10 VDDC10 VSS thoram_bitcell
Xr10c11 BL11 BLB11 WL10 VDDC11 VSS thoram_bitcell
Xr10c12 BL12 BLB12 WL10 VDDC12 VSS thoram_bitcell
Xr10c13 BL13 BLB13 WL10 VDDC13 VSS thoram_bitcell
Xr10c14 BL14 BLB14 WL10 VDDC14 VSS thoram_bitcell
Xr10c15 BL15 BLB15 WL10 VDDC15 VSS thoram_bitcell
Xr11c0 BL0 BLB0 WL11 VDDC0 VSS thoram_bitcell
Xr11c1 BL1 BLB1 WL11 VDDC1 VSS thoram_bitcell
Xr11c2 BL2 BLB2 WL11 VDDC2 VSS thoram_bitcell
Xr11c3 BL3 BLB3 WL11 VDDC3 VSS thoram_bitcell
Xr11c4 BL4 BLB4 WL11 VDDC4 VSS thoram_bitcell
Xr11c5 BL5 BLB5 WL11 VDDC5 VSS thoram_bitcell
Xr11c6 BL6 BLB6 WL11 VDDC6 VSS thoram_bitcell
Xr11c7 BL7 BLB7 WL11 VDDC7 VSS thoram_bitcell
Xr11c8 BL8 BLB8 WL11 VDDC8 VSS thoram_bitcell
Xr11c9 BL9 BLB9 WL11 VDDC9 VSS thoram_bitcell
Xr11c10 BL10 BLB10 WL11 VDDC10 VSS thoram_bitcell
Xr11c11 BL11 BLB11 WL11 VDDC11 VSS thoram_bitcell
Xr11c12 BL12 BLB12 WL11 VDDC12 VSS thoram_bitcell
Xr11c13 BL13 BLB13 WL11 VDDC13 VSS thoram_bitcell
Xr11c14 BL14 BLB14 WL11 VDDC14 VSS thoram_bitcell
Xr11c15 BL15 BLB15 WL11 VDDC15 VSS thoram_bitcell
Xr12c0 BL0 BLB0 WL12 VDDC0 VSS thoram_bitcell
Xr12c1 BL1 BLB1 WL12 VDDC1 VSS thoram_bitcell
Xr12c2 BL2 BLB2 WL12 VDDC2 VSS thoram_bitcell
Xr12c3 BL3 BLB3 WL12 VDDC3 VSS thoram_bitcell
Xr12c4 BL4 BLB4 WL12 VDDC4 VSS thoram_bitcell
Xr12c5 BL5 BLB5 WL12 VDDC5 VSS thoram_bitcell
Xr12c6 BL6 BLB6 WL12 VDDC6 VSS thoram_bitcell
Xr12c7 BL7 BLB7 WL12 VDDC7 VSS thoram_bitcell
Xr12c8 BL8 BLB8 WL12 VDDC8 VSS thoram_bitcell
Xr12c9 BL9 BLB9 WL12 VDDC9 VSS thoram_bitcell
Xr12c10 BL10 BLB10 WL12 VDDC10 VSS thoram_bitcell
Xr12c11 BL11 BLB11 WL12 VDDC11 VSS thoram_bitcell
Xr12c12 BL12 BLB12 WL12 VDDC12 VSS thoram_bitcell
Xr12c13 BL13 BLB13 WL12 VDDC13 VSS thoram_bitcell
Xr12c14 BL14 BLB14 WL12 VDDC14 VSS thoram_bitcell
Xr12c15 BL15 BLB15 WL12 VDDC15 VSS thoram_bitcell
Xr13c0 BL0 BLB0 WL13 VDDC0 VSS thoram_bitcell
Xr13c1 BL1 BLB1 WL13 VDDC1 VSS thoram_bitcell
Xr13c2 BL2 BLB2 WL13 VDDC2 VSS thoram_bitcell
Xr13c3 BL3 BLB3 WL13 VDDC3 VSS thoram_bitcell
Xr13c4 BL4 BLB4 WL13 VDDC4 VSS thoram_bitcell
Xr13c5 BL5 BLB5 WL13 VDDC5 VSS thoram_bitcell
Xr13c6 BL6 BLB6 WL13 VDDC6 VSS thoram_bitcell
Xr13c7 BL7 BLB7 WL13 VDDC7 VSS thoram_bitcell
Xr13c8 BL8 BLB8 WL13 VDDC8 VSS thoram_bitcell
Xr13c9 BL9 BLB9 WL13 VDDC9 VSS thoram_bitcell
Xr13c10 BL10 BLB10 WL13 VDDC10 VSS thoram_bitcell
Xr13c11 BL11 BLB11 WL13 VDDC11 VSS thoram_bitcell
Xr13c12 BL12 BLB12 WL13 VDDC12 VSS thoram_bitcell
Xr13c13 BL13 BLB13 WL13 VDDC13 VSS thoram_bitcell
Xr13c14 BL14 BLB14 WL13 VDDC14 VSS thoram_bitcell
Xr13c15 BL15 BLB15 WL13 VDDC15 VSS thoram_bitcell
Xr14c0 BL0 BLB0 WL14 VDDC0 VSS thoram_bitcell
Xr14c1 BL1 BLB1 WL14 VDDC1 VSS thoram_bitcell
Xr14c2 BL2 BLB2 WL14 VDDC2 VSS thoram_bitcell
Xr14c3 BL3 BLB3 WL14 VDDC3 VSS thoram_bitcell
Xr14c4 BL4 BLB4 WL14 VDDC4 VSS thoram_bitcell
Xr14c5 BL5 BLB5 WL14 VDDC5 VSS thoram_bitcell
Xr14c6 BL6 BLB6 WL14 VDDC6 VSS thoram_bitcell
Xr14c7 BL7 BLB7 WL14 VDDC7 VSS thoram_bitcell
Xr14c8 BL8 BLB8 WL14 VDDC8 VSS thoram_bitcell
Xr14c9 BL9 BLB9 WL14 VDDC9 VSS thoram_bitcell
Xr14c10 BL10 BLB10 WL14 VDDC10 VSS thoram_bitcell
Xr14c11 BL11 BLB11 WL14 VDDC11 VSS thoram_bitcell
Xr14c12 BL12 BLB12 WL14 VDDC12 VSS thoram_bitcell
Xr14c13 BL13 BLB13 WL14 VDDC13 VSS thoram_bitcell
Xr14c14 BL14 BLB14 WL14 VDDC14 VSS thoram_bitcell
Xr14c15 BL15 BLB15 WL14 VDDC15 VSS thoram_bitcell
Xr15c0 BL0 BLB0 WL15 VDDC0 VSS thoram_bitcell
Xr15c1 BL1 BLB1 WL15 VDDC1 VSS thoram_bitcell
Xr15c2 BL2 BLB2 WL15 VDDC2 VSS thoram_bitcell
Xr15c3 BL3 BLB3 WL15 VDDC3 VSS thoram_bitcell
Xr15c4 BL4 BLB4 WL15 VDDC4 VSS thoram_bitcell
Xr15c5 BL5 BLB5 WL15 VDDC5 VSS thoram_bitcell
Xr15c6 BL6 BLB6 WL15 VDDC6 VSS thoram_bitcell
Xr15c7 BL7 BLB7 WL15 VDDC7 VSS thoram_bitcell
Xr15c8 BL8 BLB8 WL15 VDDC8 VSS thoram_bitcell
Xr15c9 BL9 BLB9 WL15 VDDC9 VSS thoram_bitcell
Xr15c10 BL10 BLB10 WL15 VDDC10 VSS thoram_bitcell
Xr15c11 BL11 BLB11 WL15 VDDC11 VSS thoram_bitcell
Xr15c12 BL12 BLB12 WL15 VDDC12 VSS thoram_bitcell
Xr15c13 BL13 BLB13 WL15 VDDC13 VSS thoram_bitcell
Xr15c14 BL14 BLB14 WL15 VDDC14 VSS thoram_bitcell
Xr15c15 BL15 BLB15 WL15 VDDC15 VSS thoram_bitcell
Xs0 V1 V2 V3 V4 S1B0 S2B0 S3B0 S4B0 VDDC0 VSS thoram_colswitch
Xs1 V1 V2 V3 V4 S1B1 S2B1 S3B1 S4B1 VDDC1 VSS thoram_colswitch
Xs2 V1 V2 V3 V4 S1B2 S2B2 S3B2 S4B2 VDDC2 VSS thoram_colswitch
Xs3 V1 V2 V3 V4 S1B3 S2B3 S3B3 S4B3 VDDC3 VSS thoram_colswitch
Xs4 V1 V2 V3 V4 S1B4 S2B4 S3B4 S4B4 VDDC4 VSS thoram_colswitch
Xs5 V1 V2 V3 V4 S1B5 S2B5 S3B5 S4B5 VDDC5 VSS thoram_colswitch
Xs6 V1 V2 V3 V4 S1B6 S2B6 S3B6 S4B6 VDDC6 VSS thoram_colswitch
Xs7 V1 V2 V3 V4 S1B7 S2B7 S3B7 S4B7 VDDC7 VSS thoram_colswitch
Xs8 V1 V2 V3 V4 S1B8 S2B8 S3B8 S4B8 VDDC8 VSS thoram_colswitch
Xs9 V1 V2 V3 V4 S1B9 S2B9 S3B9 S4B9 VDDC9 VSS thoram_colswitch
Xs10 V1 V2 V3 V4 S1B10 S2B10 S3B10 S4B10 VDDC10 VSS thoram_colswitch
Xs11 V1 V2 V3 V4 S1B11 S2B11 S3B11 S4B11 VDDC11 VSS thoram_colswitch
Xs12 V1 V2 V3 V4 S1B12 S2B12 S3B12 S4B12 VDDC12 VSS thoram_colswitch
Xs13 V1 V2 V3 V4 S1B13 S2B13 S3B13 S4B13 VDDC13 VSS thoram_colswitch
Xs14 V1 V2 V3 V4 S1B14 S2B14 S3B14 S4B14 VDDC14 VSS thoram_colswitch
Xs15 V1 V2 V3 V4 S1B15 S2B15 S3B15 S4B15 VDDC15 VSS thoram_colswitch
.ends
