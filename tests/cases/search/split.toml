# The cell of cell.toml with limits that each row's strongest member of a footprint meets,
# but that no member meets together, so every footprint of the grid is left.
base = "cell.toml"

[[row]]
name = "read_snm"
figure = "read"
min = 220

[[row]]
name = "write_trip"
figure = "write"
min = 320

[[row]]
name = "hold_snm"
figure = "hold"
min = 150
