"""sky130 layout rules used by the generators, in um."""

GRID = 0.005

# diffusion, tap and wells
DIFF_SPACE = 0.27
DIFF_ENC_LICON = 0.04
# at a diffusion's end, beyond its last contact
DIFF_ENC_LICON_END = 0.06
TAP_ENC_LICON_LONG = 0.12
TAP_ENC_LICON = 0.06
NWELL_ENC_PDIFF = 0.18
NWELL_ENC_TAP = 0.18
NDIFF_NWELL = 0.34
# n-well to an n-well on another net
NWELL_SPACE = 1.27
IMPLANT_ENC = 0.125
IMPLANT_SPACE = 0.38
BUTTED_TAP_GATE = 0.3

# poly and contacts
LICON = 0.17
LICON_SPACE = 0.17
LICON_GATE = 0.055
POLY_ENDCAP = 0.13
POLY_SPACE = 0.21
POLY_ENC_LICON = 0.05
POLY_ENC_LICON_LONG = 0.08
POLY_LICON_DIFF = 0.19
POLY_LICON_PDIFF = 0.235
GATE_OVERHANG = 0.25
POLY_DIFF = 0.075
NPC_ENC_LICON = 0.1
# two poly contacts on neighbouring gates: the pads must clear 0.21 um diagonally
POLY_CONTACT_PITCH = 0.47

# local interconnect and metals
LI_ENC_LICON = 0.08
LI_SPACE = 0.17
MCON = 0.17
MCON_SPACE = 0.19
MET1_ENC_MCON = 0.03
MET1_SPACE = 0.14
MET1_ENC_MCON_LONG = 0.06
VIA = 0.15
MET2_ENC_VIA_LONG = 0.085
PAD = 0.32
# met1 under a via, 0.055 um round it
PAD_VIA = 0.26
# a wordline stub only carries an mcon, so it is narrower than a via pad
PAD_TRIM = 0.015
WL_HALF = 0.085
MET2_HALF = 0.13
MET2_PITCH = 0.40
