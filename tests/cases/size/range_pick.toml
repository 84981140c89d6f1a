# A small box beside the least footprints that hold every row with the committed bands: pull-
# downs 0.53 to 0.54 um wide and pass-gate lengths of 0.17 and 0.175 um, the other sizes at
# one value each. A run of thoram size on a wider box (pull-downs to 0.56 um, pull-up lengths
# 0.2 to 0.21 um) on 2026-12-25 left the four smallest footprints on the read at sf and VDDC
# 1.656 V and found the fifth, PD 0.535/0.15, PG 0.42/0.175, PU 0.42/0.2, feasible.
[pd]
w = [0.53, 0.54]
l = [0.15, 0.15]

[pg]
w = [0.42, 0.42]
l = [0.17, 0.175]

[pu]
w = [0.42, 0.42]
l = [0.2, 0.2]
