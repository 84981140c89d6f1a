# thoram

thoram is a 6T SRAM bit cell (`thoram_bitcell`) on SKY130, built from the 1.8 V core devices (sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8) under the ordinary logic rules, together with the Python tool that sizes, draws and signs it off. The cell has a column supply VDDC, so every column can run at its own level. The tool also repeats the per-column supply study of "Adaptive SRAM Memory for Low Power and High Yield" (Sections III and IV) on a SKY130 population of the cell, with the columns placed at 1.656, 1.728, 1.800 or 1.944 V while the wordline and precharge stay at 1.8 V.

| port | direction | use |
|---|---|---|
| BL | inout | true bitline, vertical, shared by the column |
| BLB | inout | complement bitline, vertical |
| WL | input | wordline, horizontal, shared by the row |
| VDDC | supply | column cell supply for the pull-ups and the n-well |
| VSS | ground | pull-down sources and the p-substrate taps |

The cell (PD 0.49/0.15, PG 0.42/0.175, PU 0.42/0.175 um, picked by `thoram size`) is drawn as a thin cell of 4.44 um by 2.075 um (9.213 um2, from `signoff run signoff/bitcell.toml`). A tile of three columns by three rows, `thoram_tile3x3`, places it mirrored exactly as in an array so that sign-off also sees every kind of edge between neighbours, and `thoram_column16` stacks 16 cells for the column bench. The datasheet, `doc/datasheet.md`, gives every figure of the specification with the run that made it, and `doc/sizing.md` explains the first-pass sizing and the study that picked the cell.

The device sizes live in `design/thoram_bitcell.toml` (W and L in um, on the 5 nm grid). The schematic netlist, the layout and every testbench are made from that file, so a change of size is one edit followed by `make views`.

Every size must lie inside the range below, which is the box that the layout generator draws DRC and LVS clean and that `thoram size` searches. It is declared once, as `RANGE` in `thoram/sizes.py`. A sizes file outside it stops every command with a message starting `thoram:` and exit code 2. The least W is the smallest bin of the kit's models.

| device | W (um) | L (um) |
|---|---|---|
| PD | 0.42 to 1.20 | 0.15 to 0.30 |
| PG | 0.42 to 0.80 | 0.15 to 0.30 |
| PU | 0.42 to 0.70 | 0.15 to 0.40 |

The generator works out the cell in whole nanometres, and the right half is the left half turned by 180 degrees about a point on the grid, so a gate whose length is an odd multiple of 5 nm is drawn exactly (it sits 2.5 nm low in its row). `make range` draws each sizes file of `tests/cases/sizes/` (every corner of the box that matters, the committed cell, the six random draws that first showed the grid and spacing faults, and sizes that failed on the way) in its own folder under `build/range/` and runs `signoff run signoff/bitcell.toml --only drc,lvs` on it. A case that fails stays listed in `tests/misses.txt` as `range:NAME` with its rules. `make range-draw SEED=N COUNT=M` runs a fresh random draw inside the box and prints how many came out clean, as a score that gates nothing.

The schematic netlist also gives each transistor the junction area and perimeter of its drain and source (AD, AS, PD and PS, in um2 and um), so that it differs from the extracted netlist only by wiring. `thoram.layout.junctions` works them out from the generator's own diffusion in the way Magic extracts them. A terminal's perimeter runs round the whole diffusion outside the gates, gate edges included, and the source of PD2 reaches up to the butted p-tap. The storage node that a pull-down and a pass gate share is split between the two devices in equal halves, whatever their widths. The cells at the bounds that `thoram calibrate` simulates are never drawn and may lie outside the range, so they are written without junctions.

## Column power switch

`thoram_colswitch` sits on top of each column and feeds its VDDC from one of four level rails through four pmos selectors (W 0.84 um, L 0.35 um, in `design/thoram_colswitch.toml` with the select that gates each rail's selector). It is drawn from the cell's width (4.44 um by 2.91 um, 12.92 um2, from `signoff run signoff/colswitch.toml`), its VDDC pin sits on the cell's VDDC track, and its n-well, on V4, keeps 1.27 um from the lower edge where the column's n-well ends. `thoram_switched_column32` is 32 cells mirrored as in an array with the switch on top, for the joint's DRC and LVS and as the load of the switch bench.

| port | direction | use |
|---|---|---|
| V1, V2, V3, V4 | supply | level rails in met1 across the switch (1.656, 1.728, 1.800 and 1.944 V); V4 also holds the n-well |
| S1B, S2B, S3B, S4B | input | selects, active low, low at VSS and high at V4, leaving at the top edge in met2 |
| VDDC | supply | the column supply, on the cell's VDDC met2 track |
| VSS | ground | p-substrate tap, on the cell's VSS met2 track |

Exactly one select is low at a time. A select that is not low must be at V4, not at VDD, or the selector of V4 is left slightly on.

## Arrays

`thoram_array16x16` and `thoram_array16x4` hold 16 rows of cells placed and mirrored as in the tile, with a `thoram_colswitch` on top of each column (71.04 by 36.11 um and 17.76 by 36.11 um). The switch of an odd column is mirrored in x with its column, because the cell's VSS track is off centre and the switch's VSS met2 has to land on it. `signoff run signoff/array.toml` signs them off with a write-and-read pattern at transistor level (`benches/array.sp` and `benches/trimmed.sp`, written by `python3 -m thoram.array`): the column bench's periphery on every column, column c on V(1 + c mod 4), a checkerboard and its inverse written row by row and each row read back in the next cycle, 64 cycles of 4.2 ns. The full array runs at tt and the trimmed array at every corner.

The ports come in this order, with c the column from the left:

| port | use |
|---|---|
| BLc, BLBc, VDDCc | bitlines of column c in met2, leaving at the lower edge, and its supply, labelled on its switch's VDDC pin |
| WL0 to WL15 | wordlines in met1, leaving at the left edge |
| VSS | ground |
| V1, V2, V3, V4 | level rails in met1, joined across the switches |
| S1Bc, S2Bc, S3Bc, S4Bc | selects of column c's switch, leaving at the top edge in met2 |

The select of each rail is the one `design/thoram_colswitch.toml` names, in the layout and in the netlists alike.

## Getting started

On a fresh clone, two commands cover the normal work:

```sh
make cell    # the main job
make test    # what CI runs
```

`make cell` installs the tool in `.venv` and runs `thoram size`, which visits the footprints of the size range in rising order until one holds a cell that meets every binding row at every corner with its guard band, samples that cell with the specification's 40 mismatch samples (going on in footprint order past one that fails), and takes the 1.8 V read and write bands from that cell's own samples. It searches again with them until the pick's own bands are those it was searched with (at most `--rounds`, 4, searches), and writes that pick to `design/thoram_bitcell.toml`, with the study's record and its rounds under `doc/`. It then refits the devices to that cell, rewrites the planted faults, builds the views (the schematic netlists, the GDS under `build/gds` and the LEF), runs the crossings, the write pulse, the electrical figures and the guard bands with the spread at the supply levels on the extracted cell, signs off and writes the datasheet. `thoram fit` fits the devices, `thoram calibrate` sets the targets of inequalities (2) and (3) once against the read and write benches, and `thoram bounds` and `thoram check NETLIST` give the first-pass bounds and hold a netlist to them. `thoram size` then searches the size range for the least footprint that holds every binding row at every corner, as an Optuna study kept under `build/size/` whose trials are the search's checks, handed to it in footprint order (`make size TRIALS=N` caps them; a second call with the same settings resumes it, and `--storage URL` puts it on a database that several machines share; `--sampler tpe` runs the TPE study of earlier releases instead), and `thoram trial --sizes FILE` prints how one sizes file stands against every row. A chip team can give its own limits file with `--limits FILE`. The sizing note, `doc/sizing.md`, explains all of these. The supply study starts with `thoram study population`, which gives every mismatched instance its read current over VDDC from 1.6 to 2.0 V, its time to 100 mV of split on a 32-cell bitline from its own current along the driven wordline edge, and its read SNM and write trip at 1.6 V and the four levels, in both stored states. `thoram study assign` then draws an array of 256 columns of 32 cells from the population, sets the sense time by the slowest instance at 1.944 V, gives groups of 32, 16 and 8 cells their levels by the paper's test-then-assign and two variants, and writes the energy C Vbl Vdd of each design, the yield and the population's histograms to `doc/study.md`. `thoram study check` holds the population's times to the split against transients of the same instances.

`make test` installs the tool, builds the views, checks that the committed netlists match the sizes file, runs pytest and `make range`, signs off and checks that the committed datasheet matches the run. It prints the open items of `signoff/pending` at the end even when a step failed, and fails when any step failed. CI runs the same target through `.ci/run`, with an empty HOME.

The smaller targets can also be run on their own:

| target | does |
|---|---|
| `setup` | makes `.venv` and installs the tool with its test extras, again only when `pyproject.toml` changes |
| `netlist`, `gds`, `lef`, `views` | writes the netlists of the cell, tile, column, switch, switched column and arrays under `netlist/`, draws them under `build/gds/`, writes the LEF of the cell and of the switch under `build/lef/`, or all of these |
| `check-views` | compares the committed netlists with ones freshly made from the design files, and the switch bench `benches/switch.sp` with one freshly written by `python3 -m thoram.switchbench`, and shows a diff when they differ |
| `pytest` | runs the unit tests in `tests/`, then the listed misses of `tests/misses.txt` on their own without failing |
| `range`, `range-draw` | draws every case of `tests/cases/sizes/` and runs sign-off's DRC and LVS on it, or does the same for a random draw (`make range-draw SEED=7 COUNT=20`) |
| `signoff` | runs `signoff run` on `signoff/bitcell.toml`, `signoff/colswitch.toml` and `signoff/array.toml` in turn, and fails when any fails |
| `switch-check` | compares the switch bench's settle time at tt from the last sign-off run with R C ln(step / 5 mV), R from `benches/selector.sp` and C from the charge the bench drew, and writes `doc/switch_settle.toml` for the datasheet |
| `size` | runs `thoram size` from the committed cell with at most `TRIALS` trials (2000 by default), one a core, and the Monte Carlo of each feasible candidate in footprint order until one holds, and writes the best feasible sizes to `build/size/best.toml` without touching the committed cell (not part of `make test`) |
| `study` | runs `thoram study population` on 10,000 mismatched instances of the committed cell at tt (`INSTANCES=N`), `STUDY_JOBS` ngspice runs at once with one thread each, writes `build/study/population.csv`, and then `thoram study assign`, which writes `doc/study.md` with its histograms and the energy plot (not part of `make test`) |
| `study-energy` | extracts `thoram_column16`, runs the energy check on it at the sense time of `make study` (`python3 -m thoram.study.energy`), which holds the energy drawn from the precharge supply to C Vbl Vdd within 15 percent, records it in `doc/study_energy.txt` and writes `doc/study.md` again (not part of `make test`; `tests/test_energy.py` runs the same check at the CI study's sense time) |
| `study-check` | runs `thoram study check`: transients of the first 100 instances of `build/study/population.csv`, each read through the column bench's wordline driver onto the 32-cell column's bitline capacitance at 1.656, 1.7, 1.8 and 1.944 V, against the population's own time to the split, within 5 percent, with the error of a single t0 printed beside it, and copies the rows to `doc/study_check.csv` for the report (not part of `make test`) |
| `bands` | derives the guard bands of the binding rows from the committed cell, schematic against extracted, and for the 1.8 V read and write rows 40 mismatch samples of its schematic; records the spread at the supply levels from 40 extracted samples; writes `design/guard_bands.toml` (part of `make cell`, not of `make test`) |
| `datasheet`, `check-datasheet` | writes `doc/datasheet.md` and its two plots from the last sign-off run, or compares the committed one with a fresh one |
| `mc` | runs more mismatch samples of the read and write benches (`make mc SAMPLES=300`) |
| `crossings` | runs the read, write, hold and leakage benches on the extracted cell at ss, sf and fs at -40 C and at ff, sf and fs at 125 C, three runs at a time, and writes `doc/crossings.csv` for the datasheet (not part of `make test`) |
| `switch-crossings` | runs the switch bench of `signoff/colswitch.toml` on the extracted switch and 32-cell column at ss and sf at -40 C and at ff and fs at 125 C, and writes `doc/switch_crossings.csv` with the level error, settling time and rail leakage of each (not part of `make test`) |
| `array-crossings` | runs the trimmed bench of `signoff/array.toml` on the extracted 16x4 array at ss and sf at -40 C and at ff and fs at 125 C, and writes `doc/array_crossings.csv` with the pattern errors, pattern checks and least split of each (not part of `make test`). The full 16x16 array is signed off at tt only and is not run here |
| `write-pulse` | finds the least wordline pulse that writes the extracted cell at each corner and each column supply level (1.656 to 1.944 V) with VDD 1.8 V at 27 C, by bisection on a 1 ps grid for each write, and writes the worst with its condition to `doc/write_pulse.toml` for the datasheet and the Verilog model (not part of `make test`) |
| `electrical` | measures the bitline capacitance (per cell and the rest of the column), the wordline capacitance per cell and the data-retention voltage on the extracted cell and column at every corner, 1.8 V and 27 C, three runs at a time, and writes `doc/electrical.csv` for the datasheet (not part of `make test`) |
| `pending` | prints `signoff/pending` |
| `clean` | removes `build/` and `.venv` |

The tool itself is `thoram` (or `python3 -m thoram.cli`), for example `thoram netlist --sizes my_sizes.toml --dir build/my_cell` or `thoram range my_sizes.toml`. A bad sizes file stops it with a message starting `thoram:` and exit code 2.

## Tools

The flow needs Python 3.11 or later with venv, and these tools on PATH:

| tool | used for |
|---|---|
| ngspice | the testbenches and the device fits |
| Icarus Verilog | the tests of the behavioural models `verilog/thoram_bitcell.v` and `verilog/thoram_colswitch.v` |
| Magic | DRC with the full rules, extraction and the LEF |
| netgen | LVS |
| KLayout | the layout generator (through its Python module) and the kit's DRC deck |
| `signoff` | the sign-off command of this machine, which judges the built views against `signoff/bitcell.toml`, `signoff/colswitch.toml` and `signoff/array.toml` |

`.ci/run` installs make, patch, Icarus Verilog, ngspice and KLayout from Debian's packages when they are missing. Magic has no Debian package here, Debian's netgen-lvs is older than the Netgen that sign-off was run with, and `signoff` belongs to the machine, so for these three `.ci/run` stops with a message when one is missing.

A sign-off run ends with a verdict line. Only a last line of `SIGNOFF PASS` means the cell is signed off. `SIGNOFF OPEN` means every failing item is on the pending list `signoff/pending`, so the run exits 0 but the cell is not signed off. A row of that list must be removed as soon as its item passes.

## Repository layout

| path | contains |
|---|---|
| `thoram/` | the Python package (sizes, kit, netlist, layout, size range runs, measurements, fits, bounds and their calibration, check, crossings, column bench, datasheet, command line) |
| `design/` | the committed sizes of the cell and of the switch, the device fits and the calibrated targets of the bounds (`bound_targets.toml`) |
| `netlist/` | the committed schematic netlists of the cell, the tile, the column, the switch, the switched column and the arrays |
| `lef/`, `verilog/` | the LEF abstracts (the cell a block on its own site, mirrored in x and y, with li1 and met1 obstructed outside the pins; the switch a block without a site, mirrored in x) and the behavioural Verilog models |
| `benches/` | ngspice testbenches and their post scripts |
| `signoff/` | `bitcell.toml`, `colswitch.toml` and `array.toml`, the locked limits copies (never edited here) and `pending` |
| `doc/` | the datasheet, the sizing note and the design review with its tables of findings and budgets (`design_review.rst`) |
| `tests/` | pytest suites, with `cases/` holding the inputs we wrote (`cases/sizes/` the cases of `make range`) and `faults/` the planted faults |
| `.ci/run` | the CI script |
| `build/` | everything generated (GDS, sign-off reports), never committed |
