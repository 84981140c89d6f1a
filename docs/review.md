# Review findings and what covers them

The design review of the architecture raised thirteen findings (DR-1 to DR-13), and a second review of the plan added two cases, which are described in short in the project's design review note (Design review: cases from a second review of the plan, under `doc/`). Each one needs a test or a run in this project. The tables below name it, or say plainly that the part it concerns is not built yet and which row of `signoff/pending` holds it.

## Design review of the architecture

| id | finding, in short | test or run | status |
|---|---|---|---|
| DR-1 | optimiser trials must measure what signoff measures | `thoram/ngspice.py` assembles a bench deck in the order signoff does; while it was written it gave the read and hold figures of `signoff sim --schematic` at tt and sf to 0.01 mV, once. The 1 mV test on a trial is not written. | open, `thoram:optimiser` |
| DR-2 | abutment of columns side by side was never checked | `signoff run signoff/bitcell.toml` runs drc and lvs on `thoram_tile3x3` and `thoram_column16` beside the cell (see case 1 below for why the tile is three by three) | covered |
| DR-3 | sense time chosen at 1.944 V, misses reported at 1.8 V | none yet | open, `thoram:study` |
| DR-4 | bitline capacitance measured by simulation on the extracted column | `tests/test_column.py::test_split_matches_hand_calculation` measures C by charge over voltage on the extracted column (14.0 fF); the energy check waits for the study. The split of the column bench saturates at the precharge level by 2 ns, so it can't stand for the development of the study (listed miss in `tests/misses.txt`). | open, `thoram:study` |
| DR-5 | energy savings printed on both bases | none yet | open, `thoram:study` |
| DR-6 | the cell must work at VDDC 1.656 V and 1.944 V | rows `read_snm_levels`, `write_trip_levels` and `pattern_errors_levels` are measured after extraction at all five corners in `signoff run signoff/bitcell.toml`; the algorithm tests wait for the study | rows covered, algorithm open in `thoram:study` |
| DR-7 | write trip with two instances, start-state check, 0 mV when the cell never flips | `benches/write.sp` (two instances, one sweep, a nodeset each); `tests/test_trip.py`: a sweep that starts flipped and one whose lead is just under half the supply (errors), one that never flips (0 mV), unequal sides in both orders, a dip that does not cross, a garbled, a short and a missing file; `tests/test_write_transient.py` holds the bitline 20 mV either side of the measured trip in a transient | covered |
| DR-8 | a butterfly with one lobe must give a negative SNM, not an exception | `tests/test_measure.py`: `test_one_lobe_is_negative`, `test_one_lobe_mirrored`, `test_touching_lobe_is_zero`, `test_bad_file_is_an_error` (truncated, short, garbled, NaN), `test_missing_file_is_an_error`; the fault `widened_pass_gate` is caught by `spec:read_snm` | covered |
| DR-9 | Monte Carlo seeds per deck, reference figure per instance | none yet | open, `thoram:study` |
| DR-10 | stretch rows must not stand in `signoff/pending` | `signoff/pending` holds no stretch row. The leakage bench is built, and `signoff run signoff/bitcell.toml` prints both stretch rows as notes (leakage 14.106 pA at fs, read_snm_mc 210.05 mV at sf sample 18, both met) without gating. | covered |
| DR-11 | trials run DC benches only, within 40 minutes | the column bench runs only in signoff; one column run at tt takes 15.3 to 17.5 s on one core; the optimiser is not built | open, `thoram:optimiser` |
| DR-12 | the study as DC sweeps within its budgets | none yet | open, `thoram:study` |
| DR-13 | the array test within 15 minutes | none yet | open, `array:*` |

## Second review of the plan

| case | held for our cell | what was run | status |
|---|---|---|---|
| 1. A tile of two columns sees only one kind of side edge | yes | A three by three array of the cell, mirrored as in an array, was checked with Magic's full rules and then by `signoff run signoff/bitcell.toml --only drc,lvs,pex` on `thoram_tile3x3`. The lone cell passed, but the array showed nsdm and psdm spacing of 0.22 um across both kinds of side edge (BL to BL and BLB to BLB), nsdm and npc spacing across the bottom edges, and mcon, li1 and tap spacing across the top edges. The same run on `thoram_column16` then found n-diffusion of the left strip more than 15 um from a p-tap (LU.2), because the column's n-well cuts it off from the p-tap of the right strip. The generator now runs implants and npc up to the cell edge, where they merge with the mirrored neighbour, keeps the strap contact and the p-taps half a spacing from the top edge, and gives the left strip a p-tap of its own. | fixed; `thoram_tile3x3` replaces the planned two by two tile in signoff's cells |
| 2. The study measures the read current of one side of each cell only | not built yet | none; the study does not exist | the rule (both stored states on the same instance, keep the lower current and the lower trip) stands in the row `thoram:study` |

## Budgets

| what | budget | measured | run |
|---|---|---|---|
| `signoff run signoff/bitcell.toml` | 20 minutes on 2 cores | 173.4 s wall, SIGNOFF PASS | `taskset -c 0,1 signoff run signoff/bitcell.toml` on 2026-12-24, with the three cells, the read, hold, write, leakage and column benches at five corners and both extra levels, 80 Monte Carlo samples and both faults |
| CI as a whole | 55 minutes on 2 cores | 263.7 s, 489 s (with other work on the machine) and 239 s wall, exit 0 each time | `taskset -c 0,1 bash .ci/run` with an empty HOME on a clean clone beside a copy of the shared folder, 2026-12-24, three times, the last on the commit before this table's update |
| one column pattern run | not budgeted in the plan | 15.3 to 17.5 s at tt on one core | three schematic runs of `benches/column.sp` through `thoram/ngspice.py` under `taskset -c 5`, 2026-12-24 |
| one 500-instance deck | not budgeted yet | not measured, the study is not built | |
