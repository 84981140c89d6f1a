# Review findings and what covers them

The design review of the architecture raised thirteen findings (DR-1 to DR-13), and a second review of the plan added two cases. Each one needs a test or a run in this project. The tables below name it, or say plainly that the part it concerns is not built yet and which row of `signoff/pending` holds it.

## Design review of the architecture

| id | finding, in short | test or run | status |
|---|---|---|---|
| DR-1 | optimiser trials must measure what signoff measures | `thoram/ngspice.py` assembles a bench deck in the order signoff does and gave the same read and hold figures as `signoff sim --schematic` at tt and sf to 0.01 mV, once, while the runner was written; the 1 mV test on a trial is not written | open, `thoram:optimiser` |
| DR-2 | abutment of columns side by side was never checked | `signoff run signoff/bitcell.toml` runs drc and lvs on `thoram_tile3x3` (see case 1 below for why it is three by three) | covered |
| DR-3 | sense time chosen at 1.944 V, misses reported at 1.8 V | none yet | open, `thoram:study` |
| DR-4 | bitline capacitance measured by simulation on the extracted column | none yet | open, `thoram:study`, `thoram:column16` |
| DR-5 | energy savings printed on both bases | none yet | open, `thoram:study` |
| DR-6 | the cell must work at VDDC 1.656 V and 1.944 V | row `read_snm_levels` is measured after extraction at all five corners; `write_trip_levels` and `pattern_errors_levels` wait for their benches; the algorithm tests wait for the study | partly covered, `bitcell:spec:write_trip_levels`, `bitcell:spec:pattern_errors_levels`, `thoram:study` |
| DR-7 | write trip with two instances, start-state check, 0 mV when the cell never flips | none yet | open, `bitcell:spec:write_trip` |
| DR-8 | a butterfly with one lobe must give a negative SNM, not an exception | `tests/test_measure.py`: `test_one_lobe_is_negative`, `test_one_lobe_mirrored`, `test_touching_lobe_is_zero`, `test_bad_file_is_an_error` (truncated, short, garbled, NaN), `test_missing_file_is_an_error`; the fault `widened_pass_gate` is caught by `spec:read_snm` | covered |
| DR-9 | Monte Carlo seeds per deck, reference figure per instance | none yet | open, `thoram:study` |
| DR-10 | stretch rows must not stand in `signoff/pending` | `signoff/pending` holds no stretch row; `read_snm_mc` is measured and printed as a note in every CI run; the leakage bench is not built, so its stretch row is only noted as not measured and the bench itself is the item `thoram:leakage` | covered for `read_snm_mc`, open for the leakage bench |
| DR-11 | trials run DC benches only, within 40 minutes | none yet | open, `thoram:optimiser` |
| DR-12 | the study as DC sweeps within its budgets | none yet | open, `thoram:study` |
| DR-13 | the array test within 15 minutes | none yet | open, `array:*` |

## Second review of the plan

| case | held for our cell | what was run | status |
|---|---|---|---|
| 1. A tile of two columns sees only one kind of side edge | yes | A three by three array of the committed cell, mirrored as in an array, was drawn and checked with Magic's full rules and then by `signoff run signoff/bitcell.toml --only drc,lvs,pex` on `thoram_tile3x3`. The lone cell passed, but the array showed nsdm and psdm spacing of 0.22 um across both kinds of side edge (BL to BL and BLB to BLB), nsdm and npc spacing across the bottom edges, and mcon, li1 and tap spacing across the top edges. The generator now runs implants and npc up to the cell edge, where they merge with the mirrored neighbour, and keeps the strap contact and the p-tap half a spacing from the top edge. | fixed; `thoram_tile3x3` replaces the planned two by two tile in signoff's cells |
| 2. The study measures the read current of one side of each cell only | not built yet | none; the study does not exist | the rule (both stored states on the same instance, keep the lower current and the lower trip) stands in the row `thoram:study` |

## Budgets

| what | budget | measured | run |
|---|---|---|---|
| `signoff run signoff/bitcell.toml` | 20 minutes on 2 cores | 55 s wall, SIGNOFF OPEN | `taskset -c 0,1 signoff run signoff/bitcell.toml -v` on 2026-12-24, with the cell, the tile, the read and hold benches at five corners and both extra levels, 80 Monte Carlo samples and the fault `widened_pass_gate` |
| one column pattern run | not budgeted yet | not measured, the column is not built | |
| one 500-instance deck | not budgeted yet | not measured, the study is not built | |
