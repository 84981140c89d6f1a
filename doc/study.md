# Per-column supply study

Written by `thoram study assign --population build/study/population.csv` on 2026-12-25. Do not edit, run it again.

## The population

10000 mismatched instances of thoram_bitcell at tt and 27 C, in 2000 decks of seeds 20261224 to 20263223, made by `thoram study population --instances 10000 --jobs 2`. Each deck is run twice, once in each stored state, and the reference current of every instance (PD1 with Q forced to 0.1 V, QB to 1.8 V and the wordline low) must agree between the two runs. The read current is that of the weaker state, with the wordline and both bitlines at 1.8 V. Read SNM and write trip are the lower of the two sides, measured at the four levels and at 1.6 V.

| figure | level | mean | sigma | least | greatest |
|---|---|---|---|---|---|
| read current | 1.656 V | 104.06 uA | 5.00 uA | 84.68 uA | 120.57 uA |
| read current | 1.728 V | 106.59 uA | 5.12 uA | 86.27 uA | 124.81 uA |
| read current | 1.800 V | 108.67 uA | 5.24 uA | 87.60 uA | 128.62 uA |
| read current | 1.944 V | 111.90 uA | 5.44 uA | 89.70 uA | 134.13 uA |
| read SNM | 1.656 V | 253.58 mV | 22.97 mV | 141.15 mV | 324.58 mV |
| read SNM | 1.728 V | 289.14 mV | 23.02 mV | 176.92 mV | 359.98 mV |
| read SNM | 1.800 V | 322.52 mV | 23.10 mV | 210.72 mV | 393.05 mV |
| read SNM | 1.944 V | 383.15 mV | 23.39 mV | 272.43 mV | 452.75 mV |
| write trip | 1.656 V | 753.75 mV | 38.31 mV | 599.99 mV | 919.62 mV |
| write trip | 1.728 V | 721.83 mV | 38.35 mV | 568.40 mV | 889.42 mV |
| write trip | 1.800 V | 690.13 mV | 38.47 mV | 535.26 mV | 857.66 mV |
| write trip | 1.944 V | 626.97 mV | 38.75 mV | 470.99 mV | 795.26 mV |

Instances that fail a margin at each level:

| VDDC | no read SNM | does not write |
|---|---|---|
| 1.600 V | 0 | 0 |
| 1.656 V | 0 | 0 |
| 1.728 V | 0 | 0 |
| 1.800 V | 0 | 0 |
| 1.944 V | 0 | 0 |

0 instances flipped in a read sweep and carry no read current.

![Histograms of the population](study_population.png)

## Bitline development

C = 32 x 0.8770 fF + 0.0157 fF = 28.079 fF on BL, the larger bitline, from `doc/electrical.csv` at tt, written by `make electrical` from runs of benches/capacitance_cell.sp and benches/capacitance_column.sp on the extracted cell and column. The population was written with 28.079 fF.

The wordline is driven through the column bench's wordline driver, and its edge takes more than half of the time to 100 mV. Each instance's time to the split is therefore taken from its own DC current along the nominal wordline waveform (a wordline sweep in 10 mV steps at 1.6 V, the four levels and 2.0 V), plus one offset at each of these supplies that makes the nominal instance's figure equal its own transient:

| VDDC | 1.600 V | 1.656 V | 1.728 V | 1.800 V | 1.944 V | 2.000 V |
|---|---|---|---|---|---|---|
| offset | +2.61 ps | +2.74 ps | +2.86 ps | +2.95 ps | +3.07 ps | +3.10 ps |

Between these supplies an instance's edge offset t0 is linear in VDDC, and its development at time t after the wordline's 50 % point is I (t - t0) / C with I its read current at that grid point.

The transient check (`make study-check`, `doc/study_check.csv`) reads the same instances through the column bench's wordline driver onto a bitline of C and compares the time to 100 mV, against 5%:

| VDDC | instances | worst error | outside | one t0, worst | one t0, outside |
|---|---|---|---|---|---|
| 1.656 V | 100 | -0.83% | 0 | -13.91% | 23 |
| 1.700 V | 100 | -0.85% | 0 | -14.08% | 26 |
| 1.800 V | 100 | -0.81% | 0 | -14.36% | 31 |
| 1.944 V | 100 | -0.81% | 0 | -14.63% | 32 |

One t0 fitted on the nominal instance for every instance is shown beside it and fails, because each instance turns on at its own point of the edge.

The batched DC sweeps of 200 instances (read current at 101 grid points and the six wordline sweeps, both states) took 27.6 CPU seconds, and column-read transients of the same instances at every grid point, both states, 3588 CPU seconds, 130 times as long. In a second pairing, transients at one supply only took 32.5 CPU seconds against 18.1 for the batched sweeps, 1.80 times as long (thoram.study.timing on the committed cell, seed 20261224, 40 decks of 5, 2026-12-24).

## The least supply

The sense time is 75.33 ps after the wordline's 50 % point, when the slowest instance just reaches 100 mV at 1.944 V. The least VDDC at which each instance reaches 100 mV by then, on the 4 mV grid:

| least VDDC | instances |
|---|---|
| 1.600 V, the grid's floor | 9999 |
| over 1.600 V, up to 1.656 V | 0 |
| over 1.656 V, up to 1.728 V | 0 |
| over 1.728 V, up to 1.800 V | 0 |
| over 1.800 V, up to 1.944 V | 1 |
| above 1.944 V, or no read | 0 |

## The sense time

The fixed design runs every column at 1.944 V, as the paper's runs at its top level, and the sense amplifier fires 75.33 ps after the wordline's 50 % point, when the slowest instance of the population just reaches 100 mV there. At 1.8 V, 1 of 10000 instances miss 100 mV by then (the paper: 13 of 10000), and the mean instance develops 160.9 mV, 60.9 mV more than needed and so 60.9 % more bitline energy (the paper: 110 mV and 45.0 %).

## Supply assignment and bitline energy

The array has 256 columns of 32 cells drawn uniformly, with replacement, from the population (seed 20261224). A group passes a supply when every cell of it reaches 100 mV at the sense time and has a positive read SNM and write trip there. Between measured supplies a margin is the lesser of its two neighbours. The four-level design follows the paper's Section III.D: every group is tested at the highest level first and marked failed if it fails there, then the rest go to the lowest level they pass. The lowest-passing design gives every group the lowest level it passes, so it keeps a group that fails only at the top. The unbounded design gives each group the least point of the 4 mV grid, from 1.600 to 1.944 V, at which it passes. A failed group is counted at 1.944 V.

Each column costs C Vbl Vdd, with C = 28.079 fF, Vbl the mean development of its cells at the sense time and Vdd the 1.8 V precharge supply. The table gives the whole array's energy for one read of every column, in the layout of the paper's Table I, with the paper's figures below ours.

| design | 32 cells a group | 16 cells a group | 8 cells a group |
|---|---|---|---|
| four levels | 2011.8 fJ | 2011.3 fJ | 2011.1 fJ |
| lowest passing | 2011.8 fJ | 2011.3 fJ | 2011.1 fJ |
| unbounded | 1976.6 fJ | 1976.0 fJ | 1975.7 fJ |
| fixed | 2138.0 fJ | 2138.0 fJ | 2138.0 fJ |
| paper, four levels | 1480 fJ | 1422 fJ | 1373 fJ |
| paper, unbounded | 1412 fJ | 1356 fJ | 1294 fJ |
| paper, fixed | 1758 fJ | 1758 fJ | 1758 fJ |

Savings against the fixed design, on the paper's base E_fixed / E_config - 1 and on 1 - E_config / E_fixed, each beside the paper's figure for its four levels:

| design | group | E_fixed / E_config - 1 | paper | 1 - E_config / E_fixed | paper |
|---|---|---|---|---|---|
| four levels | 32 | 6.3 % | 18.8 % | 5.9 % | 15.8 % |
| four levels | 16 | 6.3 % | 23.6 % | 5.9 % | 19.1 % |
| four levels | 8 | 6.3 % | 28.0 % | 5.9 % | 21.9 % |
| lowest passing | 32 | 6.3 % |  | 5.9 % |  |
| lowest passing | 16 | 6.3 % |  | 5.9 % |  |
| lowest passing | 8 | 6.3 % |  | 5.9 % |  |
| unbounded | 32 | 8.2 % |  | 7.5 % |  |
| unbounded | 16 | 8.2 % |  | 7.6 % |  |
| unbounded | 8 | 8.2 % |  | 7.6 % |  |

Our savings are far below the paper's because the mean read current rises only 7.5 % from 1.656 to 1.944 V. The pass gate, whose gate sits at the wordline's 1.8 V, limits the current, and only the pull-down's gate moves with VDDC, so a higher supply buys a weak cell little development, and a lower one takes little from a strong cell.

The groups at each supply (the unbounded design's groups at the grid's floor would go lower on a wider grid):

| design | group | grid's floor | 1.656 V | 1.728 V | 1.800 V | 1.944 V | other grid points | failed |
|---|---|---|---|---|---|---|---|---|
| four levels | 32 | 0 | 254 | 0 | 0 | 2 | 0 | 0 |
| four levels | 16 | 0 | 510 | 0 | 0 | 2 | 0 | 0 |
| four levels | 8 | 0 | 1022 | 0 | 0 | 2 | 0 | 0 |
| lowest passing | 32 | 0 | 254 | 0 | 0 | 2 | 0 | 0 |
| lowest passing | 16 | 0 | 510 | 0 | 0 | 2 | 0 | 0 |
| lowest passing | 8 | 0 | 1022 | 0 | 0 | 2 | 0 | 0 |
| unbounded | 32 | 254 | 0 | 0 | 0 | 2 | 0 | 0 |
| unbounded | 16 | 510 | 0 | 0 | 0 | 2 | 0 | 0 |
| unbounded | 8 | 1022 | 0 | 0 | 0 | 2 | 0 | 0 |
| fixed | 32 | 0 | 0 | 0 | 0 | 256 | 0 | 0 |
| fixed | 16 | 0 | 0 | 0 | 0 | 512 | 0 | 0 |
| fixed | 8 | 0 | 0 | 0 | 0 | 1024 | 0 | 0 |

![Array energy against group size](study_energy.png)

## Yield

Groups that fail at each level, by the kind of failure (a group fails a kind when any of its cells does, so one group can count under more than one kind):

| group | VDDC | development | read | write | any |
|---|---|---|---|---|---|
| 32 | 1.656 V | 2 | 0 | 0 | 2 |
| 32 | 1.728 V | 2 | 0 | 0 | 2 |
| 32 | 1.800 V | 2 | 0 | 0 | 2 |
| 32 | 1.944 V | 0 | 0 | 0 | 0 |
| 16 | 1.656 V | 2 | 0 | 0 | 2 |
| 16 | 1.728 V | 2 | 0 | 0 | 2 |
| 16 | 1.800 V | 2 | 0 | 0 | 2 |
| 16 | 1.944 V | 0 | 0 | 0 | 0 |
| 8 | 1.656 V | 2 | 0 | 0 | 2 |
| 8 | 1.728 V | 2 | 0 | 0 | 2 |
| 8 | 1.800 V | 2 | 0 | 0 | 2 |
| 8 | 1.944 V | 0 | 0 | 0 | 0 |

Failed groups of each design: four levels 0/0/0, lowest passing 0/0/0, unbounded 0/0/0, fixed 0/0/0 (groups of 32/16/8 cells).

## The energy check

The extracted thoram_column16 reads its far cell with a wordline pulse as wide as the sense time, then precharges. The energy drawn from the precharge supply, less that of a cycle without a wordline, is held to C Vbl Vdd with the column's own C and Vbl within 15 %. The record, written by `python3 -m thoram.study.energy --run build/extracted/thoram_column16.spice --sense-ps 75.327` on 2026-12-25, at tt, 27 C and VDDC 1.8 V:

    sense time 75.327 ps, WL15 75.2 ps wide at half the supply
    Vbl 171.16 mV, BLB +0.62 mV
    C 15.839 fF over 100 mV about 1.8 V, 15.856 fF over the read's own swing
    Q 2.7140 fC from vpre over the precharge window, less 2.0772 fC of the dummy cycle; leakage over the window 0.193 aC
    Q over the whole cycle, less the dummy cycle's, 2.7137 fC
    E_measured 4.8852 fJ, E_formula C Vbl Vdd 4.8798 fJ, error +0.11%, within 15%
