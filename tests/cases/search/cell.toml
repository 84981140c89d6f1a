# A made-up cell for the footprint search: no generator and no ngspice. The footprint is
# (1000 + max(PD W, PG W) + PU W) by (500 + max(PD L, PG L) + PU L) nm, and each figure is
# linear in the sizes in nm, moving the way thoram.search.DIRECTIONS says.

[grid]
pd_w = [420, 440, 460, 480]
pd_l = [150, 160]
pg_w = [420, 440]
pg_l = [150, 160]
pu_w = [420, 440]
pu_l = [150, 160]

[figure.read]
constant = 100.0
pd_w = 1.0
pd_l = -1.0
pg_w = -1.0
pg_l = 1.0
pu_w = 0.25
pu_l = -0.25

[figure.write]
constant = 600.0
pd_w = -0.5
pd_l = 0.5
pg_w = 0.5
pg_l = -0.5
pu_w = -1.0
pu_l = 1.0

[figure.hold]
constant = 200.0

[[row]]
name = "read_snm"
figure = "read"
min = 190

[[row]]
name = "write_trip"
figure = "write"
min = 300

[[row]]
name = "hold_snm"
figure = "hold"
min = 150
