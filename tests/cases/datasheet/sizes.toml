# Sizes of thoram_bitcell in um, for the first layout; `thoram size` will replace them.
# They were picked from schematic runs of the read, write and leakage benches at every
# corner (`signoff sim signoff/bitcell.toml BENCH --schematic`) and 40 read samples at sf:
# PD wider than PG for read margin under mismatch, PU longer for its leakage at fs and to
# keep the pull-up ratio under the bound of `thoram bounds`.
kit = "sky130A"

[pd]
w = 0.65
l = 0.15

[pg]
w = 0.42
l = 0.15

[pu]
w = 0.42
l = 0.25
