# Per-column supply study

Written by `thoram study assign --population build/study/population.csv` on 2026-12-25. Do not edit, run it again.

## The population

10000 mismatched instances of thoram_bitcell (PD 0.49/0.15, PG 0.42/0.175, PU 0.42/0.175 um) at tt and 27 C, in 2000 decks of seeds 20261224 to 20263223, made by `thoram study population --instances 10000 --jobs 6`. Each deck is run twice, once in each stored state, and the reference current of every instance (PD1 with Q forced to 0.1 V, QB to 1.8 V and the wordline low) must agree between the two runs. The read current is that of the weaker state, with the wordline and both bitlines at 1.8 V. Read SNM and write trip are the lower of the two sides, measured at the four levels and at 1.6 V.

| figure | level | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| read current | 1.656 V | 99.77 uA | 4.90 uA | 81.79 uA | 115.99 uA |
| read current | 1.728 V | 102.43 uA | 4.99 uA | 83.44 uA | 118.96 uA |
| read current | 1.800 V | 104.62 uA | 5.08 uA | 84.80 uA | 122.01 uA |
| read current | 1.944 V | 107.97 uA | 5.25 uA | 86.94 uA | 128.14 uA |
| read SNM | 1.656 V | 244.28 mV | 25.31 mV | 119.39 mV | 318.41 mV |
| read SNM | 1.728 V | 279.69 mV | 25.43 mV | 154.75 mV | 353.91 mV |
| read SNM | 1.800 V | 313.24 mV | 25.56 mV | 188.48 mV | 387.43 mV |
| read SNM | 1.944 V | 375.01 mV | 25.89 mV | 250.99 mV | 448.66 mV |
| write trip | 1.656 V | 738.01 mV | 39.38 mV | 579.75 mV | 903.89 mV |
| write trip | 1.728 V | 703.79 mV | 39.50 mV | 544.88 mV | 872.17 mV |
| write trip | 1.800 V | 669.61 mV | 39.66 mV | 509.81 mV | 837.47 mV |
| write trip | 1.944 V | 601.02 mV | 40.03 mV | 439.69 mV | 769.50 mV |

Instances that fail a margin at each level:

| VDDC | no read SNM | does not write |
|---|---|---|
| 1.600 V | 0 | 0 |
| 1.656 V | 0 | 0 |
| 1.728 V | 0 | 0 |
| 1.800 V | 0 | 0 |
| 1.944 V | 0 | 0 |

3 instances flipped in a read sweep and carry no read current.

![Histograms of the population](study_population.png)

## Bitline development

C = 32 x 0.8769 fF + 0.0168 fF = 28.079 fF on BL, the larger bitline, from `doc/electrical.csv` at tt, written by `make electrical` from runs of benches/capacitance_cell.sp and benches/capacitance_column.sp on the extracted cell and column. The population was written with 28.079 fF.

The wordline is driven through the column bench's wordline driver, and its edge takes more than half of the time to 100 mV. Each instance's time to the split is therefore taken from its own DC current along the nominal wordline waveform (a wordline sweep in 10 mV steps at 1.6 V, the four levels and 2.0 V), plus one offset at each of these supplies that makes the nominal instance's figure equal its own transient:

| VDDC | 1.600 V | 1.656 V | 1.728 V | 1.800 V | 1.944 V | 2.000 V |
|---|---|---|---|---|---|---|
| offset | +2.63 ps | +2.76 ps | +2.89 ps | +2.98 ps | +3.10 ps | +3.14 ps |

Between these supplies an instance's edge offset t0 is linear in VDDC, and its development at time t after the wordline's 50 % point is I (t - t0) / C with I its read current at that grid point.

The transient check (`make study-check`, `doc/study_check.csv`) reads the same instances through the column bench's wordline driver onto a bitline of C and compares the time to 100 mV, against 5%:

| VDDC | instances | worst error | outside | one t0, worst | one t0, outside |
|---|---|---|---|---|---|
| 1.656 V | 100 | -0.88% | 0 | +13.78% | 23 |
| 1.700 V | 100 | -0.86% | 0 | -13.84% | 23 |
| 1.800 V | 100 | -0.82% | 0 | -14.15% | 27 |
| 1.944 V | 100 | -0.81% | 0 | -14.44% | 31 |

One t0 fitted on the nominal instance for every instance is shown beside it and fails, because each instance turns on at its own point of the edge.

The batched DC sweeps of 200 instances (read current at 101 grid points and the six wordline sweeps, both states) took 27.6 CPU seconds, and column-read transients of the same instances at every grid point, both states, 3588 CPU seconds, 130 times as long. In a second pairing, transients at one supply only took 32.5 CPU seconds against 18.1 for the batched sweeps, 1.80 times as long (thoram.study.timing on the cell committed on 2026-12-24, before the footprint search, seed 20261224, 40 decks of 5, 2026-12-24).

## The least supply

The sense time is 76.44 ps after the wordline's 50 % point, when the slowest instance just reaches 100 mV at 1.944 V. The least VDDC at which each instance reaches 100 mV by then, on the 4 mV grid:

| least VDDC | instances |
|---|---|
| 1.600 V, the grid's floor | 9996 |
| over 1.600 V, up to 1.656 V | 0 |
| over 1.656 V, up to 1.728 V | 0 |
| over 1.728 V, up to 1.800 V | 0 |
| over 1.800 V, up to 1.944 V | 1 |
| above 1.944 V, or no read | 3 |

## The sense time

The fixed design runs every column at 1.944 V, as the paper's runs at its top level, and the sense amplifier fires 76.44 ps after the wordline's 50 % point, when the slowest instance of the population just reaches 100 mV there. At 1.8 V, 4 of 10000 instances miss 100 mV by then (the paper: 13 of 10000), and the mean instance develops 158.7 mV, 58.7 mV more than needed and so 58.7 % more bitline energy (the paper: 110 mV and 45.0 %).

## Supply assignment and bitline energy

The array has 256 columns of 32 cells drawn uniformly, with replacement, from the population (seed 20261224). A group passes a supply when every cell of it reaches 100 mV at the sense time and has a positive read SNM and write trip there. Between measured supplies a margin is the lesser of its two neighbours. The four-level design follows the paper's Section III.D: every group is tested at the highest level first and marked failed if it fails there, then the rest go to the lowest level they pass. The lowest-passing design gives every group the lowest level it passes, so it keeps a group that fails only at the top. The unbounded design gives each group the least point of the 4 mV grid, from 1.600 to 1.944 V, at which it passes. A failed group is counted at 1.944 V.

Each column costs C Vbl Vdd, with C = 28.079 fF, Vbl the mean development of its cells at the sense time and Vdd the 1.8 V precharge supply. The table gives the whole array's energy for one read of every column, in the layout of the paper's Table I, with the paper's figures below ours.

| design | 32 cells a group | 16 cells a group | 8 cells a group |
|---|---|---|---|
| four levels | 1979.4 fJ | 1978.1 fJ | 1977.4 fJ |
| lowest passing | 1979.4 fJ | 1978.1 fJ | 1977.4 fJ |
| unbounded | 1942.6 fJ | 1940.9 fJ | 1940.0 fJ |
| fixed | 2110.5 fJ | 2110.5 fJ | 2110.5 fJ |
| paper, four levels | 1480 fJ | 1422 fJ | 1373 fJ |
| paper, unbounded | 1412 fJ | 1356 fJ | 1294 fJ |
| paper, fixed | 1758 fJ | 1758 fJ | 1758 fJ |

Savings against the fixed design, on the paper's base E_fixed / E_config - 1 and on 1 - E_config / E_fixed, each beside the paper's figure for its four levels:

| design | group | E_fixed / E_config - 1 | paper | 1 - E_config / E_fixed | paper |
|---|---|---|---|---|---|
| four levels | 32 | 6.6 % | 18.8 % | 6.2 % | 15.8 % |
| four levels | 16 | 6.7 % | 23.6 % | 6.3 % | 19.1 % |
| four levels | 8 | 6.7 % | 28.0 % | 6.3 % | 21.9 % |
| lowest passing | 32 | 6.6 % |  | 6.2 % |  |
| lowest passing | 16 | 6.7 % |  | 6.3 % |  |
| lowest passing | 8 | 6.7 % |  | 6.3 % |  |
| unbounded | 32 | 8.6 % |  | 8.0 % |  |
| unbounded | 16 | 8.7 % |  | 8.0 % |  |
| unbounded | 8 | 8.8 % |  | 8.1 % |  |

Our savings are far below the paper's because the mean read current rises only 8.2 % from 1.656 to 1.944 V. The pass gate, whose gate sits at the wordline's 1.8 V, limits the current, and only the pull-down's gate moves with VDDC, so a higher supply buys a weak cell little development, and a lower one takes little from a strong cell.

The groups at each supply (the unbounded design's groups at the grid's floor would go lower on a wider grid):

| design | group | grid's floor | 1.656 V | 1.728 V | 1.800 V | 1.944 V | other grid points | failed |
|---|---|---|---|---|---|---|---|---|
| four levels | 32 | 0 | 251 | 0 | 0 | 2 | 0 | 3 |
| four levels | 16 | 0 | 507 | 0 | 0 | 2 | 0 | 3 |
| four levels | 8 | 0 | 1019 | 0 | 0 | 2 | 0 | 3 |
| lowest passing | 32 | 0 | 251 | 0 | 0 | 2 | 0 | 3 |
| lowest passing | 16 | 0 | 507 | 0 | 0 | 2 | 0 | 3 |
| lowest passing | 8 | 0 | 1019 | 0 | 0 | 2 | 0 | 3 |
| unbounded | 32 | 251 | 0 | 0 | 0 | 2 | 0 | 3 |
| unbounded | 16 | 507 | 0 | 0 | 0 | 2 | 0 | 3 |
| unbounded | 8 | 1019 | 0 | 0 | 0 | 2 | 0 | 3 |
| fixed | 32 | 0 | 0 | 0 | 0 | 253 | 0 | 3 |
| fixed | 16 | 0 | 0 | 0 | 0 | 509 | 0 | 3 |
| fixed | 8 | 0 | 0 | 0 | 0 | 1021 | 0 | 3 |

![Array energy against group size](study_energy.png)

## Yield

Groups that fail at each level, by the kind of failure (a group fails a kind when any of its cells does, so one group can count under more than one kind):

| group | VDDC | development | read | write | any |
|---|---|---|---|---|---|
| 32 | 1.656 V | 5 | 0 | 0 | 5 |
| 32 | 1.728 V | 5 | 0 | 0 | 5 |
| 32 | 1.800 V | 5 | 0 | 0 | 5 |
| 32 | 1.944 V | 3 | 0 | 0 | 3 |
| 16 | 1.656 V | 5 | 0 | 0 | 5 |
| 16 | 1.728 V | 5 | 0 | 0 | 5 |
| 16 | 1.800 V | 5 | 0 | 0 | 5 |
| 16 | 1.944 V | 3 | 0 | 0 | 3 |
| 8 | 1.656 V | 5 | 0 | 0 | 5 |
| 8 | 1.728 V | 5 | 0 | 0 | 5 |
| 8 | 1.800 V | 5 | 0 | 0 | 5 |
| 8 | 1.944 V | 3 | 0 | 0 | 3 |

Failed groups of each design: four levels 3/3/3, lowest passing 3/3/3, unbounded 3/3/3, fixed 3/3/3 (groups of 32/16/8 cells).

## The energy check

The extracted thoram_column16 reads its far cell with a wordline pulse as wide as the sense time, then precharges. The energy drawn from the precharge supply, less that of a cycle without a wordline, is held to C Vbl Vdd with the column's own C and Vbl within 15 %. The record, written by `python3 -m thoram.study.energy --run build/extracted/thoram_column16.spice --sense-ps 76.437` on 2026-12-25, at tt, 27 C and VDDC 1.8 V:

    sense time 76.437 ps, WL15 76.4 ps wide at half the supply
    Vbl 171.85 mV, BLB +0.62 mV
    C 15.839 fF over 100 mV about 1.8 V, 15.857 fF over the read's own swing
    Q 2.7250 fC from vpre over the precharge window, less 2.0768 fC of the dummy cycle; leakage over the window 0.193 aC
    Q over the whole cycle, less the dummy cycle's, 2.7247 fC
    E_measured 4.9050 fJ, E_formula C Vbl Vdd 4.8995 fJ, error +0.11%, within 15%
