# Sizing the bit cell from inequalities (2) and (3)

The first pass of sizing uses the two current inequalities of Section II of "Adaptive SRAM Memory for Low Power and High Yield". Inequality (2) says that in a read the pull-down must sink what the pass gate delivers from the precharged bitline, which gives a least cell ratio CR = (Wpd/Lpd)/(Wpg/Lpg). Inequality (3) says that in a write the pass gate must pull the stored 1 down against the pull-up, which gives a greatest pull-up ratio PR = (Wpu/Lpu)/(Wpg/Lpg). The device parameters come from ngspice sweeps at every corner (`thoram fit`). The two targets of the inequalities are set once against the read and write benches (`thoram calibrate`), and the bounds are then evaluated at every corner and cell supply (`thoram bounds`). `thoram check` holds a netlist of the cell to the worst of them.

## The inequalities as we use them

The wordline is at Vwl = 1.8 V in every case, and the cell supply VDDC takes the three levels of the specification (1.656, 1.8 and 1.944 V).

For the read we ask that the "0" node stays below a read target Vn1 = r Vtn, a fraction r of the fitted Vt of the pull-down. The pull-down is in its linear region and the pass gate in saturation, each with its own fitted Vt:

```
Klin_pd CR (VDDC - Vtn_pd - Vn1/2) Vn1  >=  (Ksat_pg/2) (Vwl - Vn1 - Vtn_pg)^alpha_pg
least CR = (Ksat_pg/2) (Vwl - Vn1 - Vtn_pg)^alpha_pg / (Klin_pd (VDDC - Vtn_pd - Vn1/2) Vn1)
```

For the write the bitline sits at Vbit = 0.3 V, the write-trip limit of the specification, and the "1" node must be pulled down to the switching point Vm of the opposite inverter, so Vn2 = Vm - Vbit. The pass gate is in its linear region, and the pull-up in saturation with its gate (the other storage node) at a write target Vg = g Vm:

```
Klin_pg (Vwl - Vbit - Vtn_pg - Vn2/2) Vn2  >=  (Ksat_pu/2) PR (VDDC - Vg - |Vtp|)^alpha_pu
greatest PR = Klin_pg (Vwl - Vbit - Vtn_pg - Vn2/2) Vn2 / ((Ksat_pu/2) (VDDC - Vg - |Vtp|)^alpha_pu)
```

Vm is found by bisection from the saturation fits and the W/L of the sizes file:

```
(Ksat_pd/2) (Wpd/Lpd) (Vm - Vtn)^alpha_pd = (Ksat_pu/2) (Wpu/Lpu) (VDDC - Vm - |Vtp|)^alpha_pu
```

As printed, the inequalities take r = 1 and g = 0. We read (3) with the magnitude of the pull-up's overdrive. The printed form raises (0 - Vddmem - Vtp) to the power alpha, which for a pmos with Vtp near -0.8 V is a negative number, and a negative number has no real power for a non-integer alpha such as 1.77.

## Device fits

Every device of the cell is swept at its own W/L from the sizes file, at each corner at 27 C, with source and body on the same rail. The pfet is run with negative gate and drain, so every curve is in magnitudes. One ngspice process runs all sweeps of one corner, and the deck and device netlist are written next to the run folders under `build/runs/fit-*`.

| law | sweep | fitted over |
|---|---|---|
| saturation, Id = (Ksat/2)(W/L)(Vgs - Vt)^alpha | Vgs 0 to 1.944 V in 4 mV steps at Vds = 1.8 V | Vgs from Vt + 0.15 V up (Ksat, alpha, Vt) |
| linear, Id = Klin (W/L)(Vgs - Vt - Vds/2) Vds, pull-down | Vds 0 to 0.70 V in 5 mV steps at Vgs = 1.5, 1.656, 1.8 and 1.944 V | Vgs = 1.656, 1.8 and 1.944 V, Vds 0.45 to 0.62 V (Klin, Vt held) |
| the same, pass gate | as above | Vgs = 1.5 V, Vds 0.35 to 0.70 V |
| the same, pull-up | as above | every Vgs, Vds 0 to 0.5 V (not used by the bounds) |

The square law has neither velocity saturation nor mobility reduction. Fitted over Vds 0 to 0.5 V at all four gate levels, it missed the nfet sweeps of the first-pass cell by up to 17.9 percent (2026-12-24, review case B-3). We therefore fit each role only where the bounds use it. The pull-down is used in the read at Vgs = VDDC with Vds at the read target, which is 0.48 to 0.62 V at the calibrated target below. Its range ran from 0.42 to 0.58 V until the cell of the footprint search needed a higher target (review case S-8). The pass gate is used in the write at Vgs = Vwl - Vbit = 1.5 V with Vds = Vm - Vbit, which is 0.39 to 0.652 V for the committed cell, the top at fs and VDDC 1.944 V. Its range and the sweep ended at 0.65 V until this cell's write went past them, and both now run to 0.70 V (review case S-14). The fit table records each role's Vds range, and `thoram bounds` stops with an error when a target falls outside it rather than extrapolate. Both laws have a tolerance of 10 percent, and a fit over it stops `thoram fit` with an error. The saturation fit takes least squares of log current. Vt is searched on a 1 mV grid and refined by golden section, and because the range starts at Vt + 0.15 V the fit is repeated until the range stops moving. Klin is the minimax choice over the points in range.

The fits below are `design/device_fits.toml` as written by `thoram fit` from the sizes of the committed cell (PD 0.49/0.15, PG 0.42/0.175, PU 0.42/0.175 um), when `make cell` ran on 2026-12-25. Ksat is in uA/V^alpha and Klin in uA/V^2, both per square. The largest linear error is 9.5 percent, on the pull-down at tt and fs, and the pass gate's lies between 3.8 and 7.5 percent on its wider range.

| corner | role | W/L um | Vt V | alpha | Ksat | Klin | sat error | lin error |
|---|---|---|---|---|---|---|---|---|
| tt | pd | 0.49/0.15 | 0.775 | 1.119 | 129.25 | 128.71 | 2.3% | 9.5% |
| tt | pg | 0.42/0.175 | 0.754 | 1.227 | 132.51 | 153.25 | 3.1% | 5.8% |
| tt | pu | 0.42/0.175 | 0.701 | 1.721 | 46.36 | 38.26 | 6.6% | 6.2% |
| ss | pd | 0.49/0.15 | 0.815 | 1.179 | 109.94 | 112.58 | 2.6% | 9.2% |
| ss | pg | 0.42/0.175 | 0.801 | 1.263 | 111.42 | 125.57 | 2.3% | 4.8% |
| ss | pu | 0.42/0.175 | 0.756 | 1.740 | 41.34 | 35.49 | 5.8% | 5.8% |
| ff | pd | 0.49/0.15 | 0.739 | 1.014 | 154.26 | 142.70 | 1.6% | 9.3% |
| ff | pg | 0.42/0.175 | 0.705 | 1.175 | 156.73 | 177.40 | 3.1% | 6.7% |
| ff | pu | 0.42/0.175 | 0.630 | 1.727 | 51.02 | 40.96 | 7.3% | 6.1% |
| sf | pd | 0.49/0.15 | 0.681 | 1.106 | 133.36 | 130.30 | 2.6% | 9.4% |
| sf | pg | 0.42/0.175 | 0.661 | 1.211 | 136.59 | 151.76 | 3.3% | 7.5% |
| sf | pu | 0.42/0.175 | 0.857 | 1.613 | 45.93 | 38.63 | 5.3% | 7.9% |
| fs | pd | 0.49/0.15 | 0.868 | 1.139 | 124.73 | 126.66 | 2.2% | 9.5% |
| fs | pg | 0.42/0.175 | 0.848 | 1.244 | 128.31 | 154.88 | 2.7% | 3.8% |
| fs | pu | 0.42/0.175 | 0.537 | 1.860 | 43.99 | 37.18 | 7.8% | 4.3% |

`tests/test_fit.py::test_fitted_currents_match_an_operating_point` holds the tt fits against an ngspice operating point of the same devices (`tests/cases/fit_bias.sp`) at the biases the bounds use, within 10 percent. With the fits of the TPE study's cell (PD 0.545/0.15, PG 0.42/0.175, PU 0.43/0.21, `make cell` on 2026-12-24) the deck gave 186.29 uA for the pull-down at the read target (Vgs 1.8 V, Vds 0.519 V, fit 187.77 uA), 90.30 uA for the pass gate in the write (Vgs 1.5 V, Vds 0.503 V, fit 91.52 uA) and 67.82 uA for the pass gate in saturation at the read (Vgs = Vds = 1.281 V, fit 72.49 uA). The last one was 6.9 percent high, because the saturation fit is taken at Vds = 1.8 V.

Note that the fitted Vt is an extrapolated threshold of the strong-inversion curve, which at L = 0.15 um is nearly straight. It lies well above a constant-current threshold. In the tt saturation sweep of the TPE study's cell (2026-12-24) the pull-down reached 100 nA per square at Vgs = 0.604 V against a fitted Vt of 0.774 V.

## Calibration of the targets

The plain inequalities missed the simulated cell in both directions. With r = 1 the read node sits at Vt, above the pull-down's linear fit, so the bound can only be worked out on a fit over the full Vds range. On such a fit of the first-pass cell the worst least CR was 0.394 (sf, VDDC 1.656 V), and a cell at that ratio has no stable 0 in the read bench. With g = 0 the worst greatest PR of the TPE study's cell (2026-12-24) was 0.828 (fs, VDDC 1.944 V), while a cell at twice that ratio (PU 0.835/0.21 um) still wrote with a trip of 367 mV.

The read form is lenient because its target is too high for our devices. The fitted Vt of the pull-down is an extrapolated strong-inversion threshold, 0.68 to 0.87 V in the fits above, and at VDDC 1.656 V it lies only 8 to 27 mV under the switching point Vm of the inverter (see the bounds below). A "0" node that rises that far has already flipped the cell, and real read stability needs the node well under Vm. The write form is conservative because it charges the pull-up with its full gate drive at the moment Q reaches Vm. In the cell QB has risen by then, so the pull-up is much weaker than the inequality assumes.

`python3 -m thoram.cli calibrate` sets r and g once. It builds the cell at the bound (PG as committed, PD or PU sized to the bound on the 5 nm grid, a device under 0.42 um wide made longer instead), runs the read or write bench on its schematic at the corner and VDDC the bound names, and bisects the target for the figure nearest the middle of its window (ten steps at most). The windows are the limits within a quarter, 90 to 150 mV for the read SNM and 225 to 375 mV for the write trip. The read target is searched only where Vn1 lies inside the pull-down's linear fit at every corner. With the range of 0.45 to 0.62 V and the fits above, that is 0.661 to 0.714 Vt, the low end set at sf and the high end at fs. The command writes `design/bound_targets.toml`, which `thoram bounds` and `thoram check` read. It was run by `make cell` on 2026-12-25 with the fits above and gave:

| target | value | bound | cell at the bound | bench at | figure | at half or twice the ratio |
|---|---|---|---|---|---|---|
| read, r | 0.711 | least CR 0.885 | PD 0.42/0.2 um (CR 0.875) | sf, VDDC 1.656 V | read SNM 147.51 mV | 70.44 mV at half the least CR |
| write, g | 0.591 | greatest PR 2.050 | PU 0.86/0.175 um (PR 2.048) | fs, VDDC 1.944 V | write trip 300.65 mV | 0 mV (never flips) at twice the greatest PR |

The write figure lands within 1 mV of the middle of its window (300 mV). The read figure is well above its middle (120 mV) and 2.49 mV under the top. It falls as the target rises, but the target of 0.711 is already near the top of its span (0.714), where a higher target would put the read node at fs above 0.62 V, the end of the pull-down's linear fit. The span has stopped the calibration before. With the former range, which ended at 0.58 V, it ended at 0.671 for the cell of the footprint search (PD 0.515/0.15), whose cell at the bound read 153.14 mV, outside the window, so `thoram calibrate` stopped `make cell` (review case S-8). The targets of earlier cells were r = 0.671 and g = 0.55 for the TPE study's cell (2026-12-24) and r = 0.714 and g = 0.584 for the cell of the footprint search (2026-12-25).

So the read node may rise to about 0.71 of Vt (0.48 V at sf), and the pull-up behaves as if its gate had risen to about 0.59 of Vm when Q is pulled to Vm. A factor of 2 on either ratio fails its row clearly. The cell at the greatest PR lies outside the size range (a PU of W/L 4.91 against the range's 4.67), and with PG as committed (W/L 2.4) the greatest PR the range can reach is 1.94, under the bound. So within the range the write is limited by the read and area rather than by (3).

## Bounds

From `python3 -m thoram.cli bounds`, run on 2026-12-25 on the fits, targets and sizes (`design/thoram_bitcell.toml`) that `make cell` wrote that day:

| corner | VDDC V | Vt n V | abs Vt p V | Vm V | least CR | greatest PR |
|---|---|---|---|---|---|---|
| tt | 1.656 | 0.775 | 0.701 | 0.794 | 0.651 | 5.640 |
| tt | 1.800 | 0.775 | 0.701 | 0.818 | 0.526 | 3.848 |
| tt | 1.944 | 0.775 | 0.701 | 0.848 | 0.441 | 2.860 |
| ss | 1.656 | 0.815 | 0.756 | 0.823 | 0.518 | 6.465 |
| ss | 1.800 | 0.815 | 0.756 | 0.846 | 0.410 | 4.080 |
| ss | 1.944 | 0.815 | 0.756 | 0.876 | 0.340 | 2.885 |
| ff | 1.656 | 0.739 | 0.630 | 0.764 | 0.825 | 4.732 |
| ff | 1.800 | 0.739 | 0.630 | 0.787 | 0.676 | 3.417 |
| ff | 1.944 | 0.739 | 0.630 | 0.815 | 0.573 | 2.641 |
| sf | 1.656 | 0.681 | 0.857 | 0.692 | 0.885 | 7.619 |
| sf | 1.800 | 0.681 | 0.857 | 0.714 | 0.739 | 4.963 |
| sf | 1.944 | 0.681 | 0.857 | 0.742 | 0.635 | 3.634 |
| fs | 1.656 | 0.868 | 0.537 | 0.895 | 0.439 | 3.956 |
| fs | 1.800 | 0.868 | 0.537 | 0.921 | 0.338 | 2.759 |
| fs | 1.944 | 0.868 | 0.537 | 0.952 | 0.274 | 2.050 |

The worst least CR is 0.885 (sf, VDDC 1.656 V) and the worst greatest PR is 2.050 (fs, VDDC 1.944 V). These are the corners where the benches find the read and the write weakest. The least CR falls as VDDC rises, because the pull-down gets more gate drive while the pass gate's drive is set by the wordline. The greatest PR falls with VDDC, because the pull-up gets stronger.

## Where the committed cell sits

The committed cell (PD 0.49/0.15, PG 0.42/0.175, PU 0.42/0.175) has CR 1.361 and PR 1.000. Its CR is 1.54 times the worst least CR, and its PR is 0.49 of the worst greatest PR. `python3 -m thoram.cli check netlist/thoram_bitcell.spice`, run on 2026-12-25 against the bounds above, exits 0 and reports a pass, with a cell ratio of 1.3611 against 0.8847 (sf, VDDC 1.656 V) and a pull-up ratio of 1.0000 against 2.0503 (fs, VDDC 1.944 V). The planted fault `shrunk_pull_down` (PD 0.42/0.3 um) drops the CR to 0.583, under the least CR of 0.885, and sign-off runs the same command on the extracted netlist of the patched sizes, which must report the cell ratio. On the cell of the footprint search (PD 0.515/0.15, 2026-12-25, with the pass gate's fit still ending at 0.65 V) the command exited 1 on the patched schematic with a cell ratio of 0.5833 against 0.8804 on both sides. It also reported on both sides that the greatest PR couldn't be worked out, because the weaker pull-down raised Vm at fs and VDDC 1.8 V until the pass gate's Vds (0.658 V) left its linear fit.

## Where the first-pass cell sat

The first-pass cell (PD 0.65/0.15, PG 0.42/0.15, PU 0.42/0.25) wrote with a wide margin at every row. The figures below are from the write bench of the specification (`benches/write.sp`), not from the single-sided `tests/cases/write_sweep.sp`. The bench sweeps BL of one cell and BLB of another down from 1.8 V, each cell holding 1 on the swept side, and reports the lower trip of the two sides. They were run on 2026-12-24 with `signoff sim signoff/bitcell.toml write --schematic --corner C --samples 0 -j 2 --out build/runs/sizing-write-C` for each corner C, which prints the nominal VDDC and both levels. These are schematic runs and not a sign-off.

| corner | VDDC 1.656 V | VDDC 1.8 V | VDDC 1.944 V |
|---|---|---|---|
| tt | 795 mV | 741 mV | 690 mV |
| ss | 721 mV | 665 mV | 611 mV |
| ff | 859 mV | 807 mV | 757 mV |
| sf | 930 mV | 877 mV | 829 mV |
| fs | 665 mV | 608 mV | 551 mV |

Every one was well above the 300 mV limit, even at fs and VDDC 1.944 V, where the write is weakest.

## Choice of the first-pass sizes

Before the search over the corners, the bounds left a wide space, so the first-pass sizes were picked from the benches of the specification. The figures below come from `signoff sim signoff/bitcell.toml read write leakage --schematic --corner fs,sf,ff --samples 0` and `signoff sim signoff/bitcell.toml read --schematic --corner sf --samples 40`, run on copies of the project with these sizes on 2026-12-24 (schematic runs, not a sign-off). Each figure is the worst over the corners run, with the read at VDDC 1.656 V and the write at 1.944 V, where they are least.

| PD | PU | footprint | read SNM | least read SNM of 40 samples at sf, 1.8 V | write trip | leakage | PR against the printed bound of the time |
|---|---|---|---|---|---|---|---|
| 0.55/0.15 | 0.42/0.15 | 4.56 by 2.035 um (9.28 um2) | 194.81 mV | 115.85 mV | 460.66 mV | 385.4 pA | 1.000 above 0.651 |
| 0.55/0.15 | 0.42/0.20 | 4.56 by 2.035 um (9.28 um2) | 184.87 mV | 104.71 mV | 524.65 mV | 28.98 pA | not run |
| 0.55/0.15 | 0.42/0.23 | 4.56 by 2.055 um (9.37 um2) | 179.78 mV | 98.75 mV | 553.64 mV | 16.45 pA | 0.652 under 0.696 |
| 0.60/0.15 | 0.42/0.25 | 4.66 by 2.075 um (9.67 um2) | 197.95 mV | 127.67 mV | 559.64 mV | 14.15 pA | 0.600 under 0.704 |
| 0.65/0.15 | 0.42/0.25 | 4.76 by 2.075 um (9.88 um2) | 216.61 mV | 155.67 mV | 550.64 mV | 14.15 pA | 0.600 under 0.704 |

PG stays at 0.42/0.15 in every row. The short pull-up leaks most at fs, and a longer one also pulls the PR under the bound of (3) and widens the write margin, but it costs read margin, which is the figure that mismatch threatens. A wider pull-down buys that back. The last row was taken as the first-pass cell, because it keeps every noise-margin and write-trip row more than 90 mV clear of its limit at every corner and meets both stretch rows, for 0.6 um2 more than the first. A longer pull-up costs little height (0.04 um at L = 0.25 um), because its gate grows upwards from the pull-down's gate edge and only the clearance of the cross-coupling poly pads grows with it. Note that the 40 samples draw different devices on the schematic and on the extracted netlist, whose devices come in another order, so the sign-off run's least sample differs from the column above.

## Mismatch samples of the two views

For the first-pass cell, the datasheet once gave a least read SNM over the 40 samples at sf of 210.05 mV after extraction, while the schematic gave 155.67 mV, both at sample 18. The nominal figures of the two views are equal (278.7 mV at sf), because the extracted netlist has no wire resistance and the read bench is a DC sweep, so the gap lies in the mismatch draws.

The kit draws each device's mismatch from the run's seed as ngspice builds the devices, so the draws go to the devices in the order the netlist lists them. Our schematic lists PG1, PD1, PU1, PG2, PD2 and PU2, and Magic's extraction lists PG1, PG2, PD2, PU1, PD1 and PU2. The same seed therefore gives the devices of the two views different offsets, and sample 18 of one view is not sample 18 of the other. A scratch run outside the repository (the read deck of the sign-off run at sf with seeds 1 to 40, 2026-12-24) showed this directly. The schematic with its devices put in Magic's order gave exactly the extracted figures (mean 257.90 mV, sigma 18.78 mV, least 210.05 mV). The extracted netlist with its junction areas taken out gave the same figures again, so the junctions play no part.

Over 40 samples the two views come out as below (`signoff sim signoff/bitcell.toml read write --corner sf,tt,fs --samples 40 -j 3`, with and without `--schematic`, 2026-12-24). The sample-by-sample correlation of the read SNM at sf is 0.52.

| view | read SNM at sf: mean, sigma, least | at tt | at fs |
|---|---|---|---|
| schematic | 246.77, 27.28, 155.67 mV | 316.83, 28.24, 225.87 mV | 378.68, 28.99, 288.94 mV |
| extracted | 257.90, 18.78, 210.05 mV | 328.24, 20.12, 277.86 mV | 390.34, 21.64, 337.81 mV |

Forty samples leave a standard error of about 3.6 mV on the mean and 2.6 mV on sigma, and two orderings of the same seeds are not independent either, so these differences are about twice what the sampling allows. With 200 samples (`signoff sim signoff/bitcell.toml read --corner sf --samples 200 -j 5`, with and without `--schematic`, 2026-12-24) the two views agree within their sampling error:

| view | samples | mean | sigma | least |
|---|---|---|---|---|
| schematic | 200 | 258.07 mV (standard error 1.63) | 23.09 mV (1.16) | 155.67 mV, sample 18 |
| extracted | 200 | 257.36 mV (1.56) | 22.00 mV (1.10) | 184.54 mV, sample 141 |

So the views are compared by mean and sigma, never sample by sample, and the datasheet gives both for every sampled figure. The 40 samples of the specification are a thin base for a tail figure. Schematic sample 18 alone sits 4.4 sigma under the mean of the 200.

## Cross-checks

`tests/test_bounds.py` works the least CR at tt and VDDC 1.8 V out step by step from the committed fit numbers and read target (0.711) and holds `thoram.bounds.table` to it within a relative 1e-6. It then builds the four cells of the table above (at the least CR, at half of it, at the greatest PR and at twice it) and runs the read or write bench on their schematics at the corner and level each bound names. It holds the first to its window of 90 to 150 mV, the second under the 120 mV limit, the third to its window of 225 to 375 mV and the fourth under the 300 mV limit, and it holds the figures recorded in `design/bound_targets.toml` to the same runs within 0.01 mV.

`tests/test_fit.py` holds the tt fits against an operating point at the biases of the bounds (see Device fits).

## Limits of the method

- The targets are calibrated at one corner and level each, with PG as committed. A cell whose PG or lengths differ much from the committed ones has other per-square currents than the fits (narrow-width and short-channel effects), so its bounds are first-pass figures that the benches must confirm.
- The fits are taken with the source at 0 V. In a read the pass gate's source is at Vn1, and in a write at the bitline, so its body effect is not modelled. The calibration takes it in at the named corner only.
- Vm comes from the saturation fits near Vt, below the range they were fitted over, and uses the PD and PU of the sizes file, so a cell sized from the greatest PR has a slightly higher Vm than the one its bound was computed with.
- Ksat and Klin are per square at the committed W/L. `thoram bounds` prints a note when the sizes file differs from the fitted sizes.

## The search over the corners

`thoram size` searches the six sizes for the least footprint that holds every binding row of the specification at every corner. By default it visits the footprints in rising order (The footprint search, below), which finds the least footprint on the grid. `--sampler tpe` runs the Optuna study with the TPE sampler that picked the cells of earlier releases, at a fixed seed (20261224 unless `--seed` is given). Both stop at a fixed trial count (`--trials`, 2000 by default), never at a time limit. Each W and L is an integer number of nanometres on the 5 nm grid inside the generator's size range, or inside a narrower box given with `--range` (a TOML file with `w = [least, greatest]` in um for any device). The objective is the cell footprint that `thoram.layout.bitcell.footprint` works out from the sizes without drawing.

A TPE candidate goes through the same steps, cheapest first.

1. A candidate whose footprint is no smaller than the best feasible one so far is pruned.
2. A candidate whose cell ratio is under the least CR, or whose pull-up ratio is over the greatest PR, of `thoram bounds` (calibrated targets, worst over the corners and supplies) is recorded as infeasible with the reason and is not simulated.
3. A drawn row (the area) is judged from the footprint.
4. The remaining candidates are simulated, and the trial ends at the first row that fails.

A trial writes the candidate's schematic netlist into its own folder under `build/size/trials/` and runs the bench decks of `benches/` unchanged, one ngspice process with one thread for each bench, corner and condition. The deck is assembled as sign-off assembles it: the corner's models, `.option seed=1`, the corner's temperature, `.param vdd` and the corner's parameters, with the row's `at` over them, then the netlist and the bench. The bench's own post script (`benches/snm.py`, `trip.py` and `leakage.py`) measures the run through its `lines` function, so the trial reads exactly the figures that sign-off prints. With the committed specification a full trial makes 40 runs:

| bench | conditions | rows |
|---|---|---|
| read | VDDC 1.8, 1.656 and 1.944 V at each of the five corners | read_snm, read_snm_levels |
| hold | VDDC 1.0 V at each corner | hold_snm |
| write | VDDC 1.8, 1.656 and 1.944 V at each corner | write_trip, write_trip_levels |
| leakage | VDDC 1.8 V at each corner | leakage (stretch, recorded only) |

The rows come from the files, never from the code. They are the binding rows of the limits file and of the configuration's own `[[spec]]` entries, with their `at` and `corners`, so a crossing kept as a row (sf at -40 C, say) is run and held like the others. `--limits FILE` reads another team's limits file in place of ours. Rows that trials can't judge are printed at the start with the reason. The column rows are judged on `thoram_column16` by sign-off, whose pattern transient is too long for a trial, and the mismatch rows are left to the finalists. Each binding row is raised by a guard band in its unit, from `--bands FILE` (default `design/guard_bands.toml` when it exists) or `--band ROW=VALUE`. A band of a row with a `min` raises the limit, and a band of a row with a `max` lowers it. With no band file the command says that rows are held to their bare limits.

After a feasible trial, the next candidates run first the runs where the best feasible cell came closest to its limit (read at sf and 1.656 V in practice), so an infeasible candidate usually fails in its first run or two. The constraint that the sampler sees is the worst shortfall as a fraction of the row's limit, at most 0 when the candidate is feasible. A run that fails in ngspice or in its post script keeps the candidate as infeasible with the error and its run folder in the trial's attributes. The folders of other trials are removed once their figures are stored, because a trial leaves about 6 MB of sweep data.

Trials run in parallel, one a core (`--jobs`, by default the cores the command was given). The study is kept in a database with the settings it was made with (configuration, limits file and their contents, bands, search box, seed, kit, and the fits and targets of the bound check). By default the database is an SQLite file under `build/size/` named by those settings (`study-KEY.db`, KEY the first 12 hex digits of their SHA-256), so a second call with the same settings resumes it until it holds the asked number of finished trials, and a call with other settings, such as `make cell` after it has refitted the devices to a new cell, starts a file of its own and leaves the old one as it was. `--study FILE` names another SQLite file. `--storage URL` takes any database URL that Optuna takes (`sqlite:///FILE`, `postgresql://HOST/DB` or `mysql://HOST/DB`), so that several machines can run one study on an existing database, and the database's Python driver must then be installed next to thoram. Only one of the two can be given. A database that cannot be opened, or one that was made with other settings, stops the command with an error instead of mixing two studies. A server database holds one study, so other settings need a database of their own. The trial folders, `best.toml` and the record are written next to an SQLite file, and under `build/size/` of each machine for a server database. `--start SIZES` queues a sizes file as the next trial, and `make size` starts from the committed cell so that pruning works from the first trial on.

Each running trial writes Optuna's heartbeat to the database every 5 s. A trial whose last beat is more than 30 s old was left by a run that stopped, on whichever machine it ran, and every run looks for such trials before it starts a trial of its own. It marks them failed, and Optuna queues each again with the same sizes and attributes (a check of the footprint search keeps its rows), so no candidate is lost and none is counted twice. A run beats from a thread of its own all through its trials, and the grace period covers six lost beats, so a trial is not failed while its run is alive and reaches the database. A run that finds its trial failed all the same, after it lost the database for longer, drops the result and leaves the candidate to the retry. A run that has reached the asked number of trials waits for the trials of other runs to finish or go stale before it ends, and a trial that went stale four times is not queued again. Note that SQLite stamps each beat with the clock of the machine that writes it, and its locking is not safe on a network file system, so several machines should share a PostgreSQL or MySQL database.

Each finished trial prints a line, for example:

```
trial   36    9.421 um2  feasible, read_snm_levels +19.51 mV (read sf vddc=1.656); best 9.421 um2 (trial 36)
```

At the end the command prints the counts of feasible, pruned, out-of-bounds, failed-run and failing trials and writes the best feasible sizes to `build/size/best.toml`. `thoram trial --sizes FILE` runs one candidate's whole trial with no early stop and prints every figure and row margin, which is the quickest way to see how a sizes file stands against the specification.

### The footprint search

`thoram size` does not draw candidates at random. It visits the footprints of the search box in rising order and leaves a footprint only on evidence from simulation, so the first footprint that holds a cell is the least one on the 5 nm grid. The footprint comes from the generator without drawing. Its width depends on max(PD W, PG W) + PU W and its height on the three lengths and on how PD W and PG W compare, so the box of the generator has 8,366 footprints, of which 514 lie at or under 9.462 um2.

Read SNM and write trip each move one way with each W and L, and in opposite ways. `thoram.search.DIRECTIONS` holds the directions once, as data:

| size grows | read SNM | write trip | read current |
|---|---|---|---|
| PD W | up | down | up |
| PD L | down | up | down |
| PG W | down | up | up |
| PG L | up | down | down |
| PU W | up | down | none |
| PU L | down | up | none |

The PD and PG directions follow the cell ratio and pull-up ratio of the bounds. The PU directions follow the table of first-pass sizes above, where a longer pull-up lowers the read SNM and raises the write trip. Rows of one figure (read_snm and read_snm_levels, say) are judged together as a group. Read current is judged on the column by sign-off and takes no part in a trial.

A footprint usually has no single strongest member for a row. For the read, a wider pull-down and a wider pull-up both help, and they share the width. The search therefore takes the strongest members of the footprint for each group (those that no other member beats in every size) and simulates the point that takes every size at its strongest over them. That point lies outside the footprint, but if it fails the row, every member fails it too. If it holds, the members are split in two and each half is tried in the same way, down to single members. A footprint is left when every strongest member for a group fails, and the record names the row and the candidate.

When each group has a member that holds it, the search walks a line from the read member to the write member. The line moves the lengths first, pass gate first, with the widths of the read member, and then the widths. Each step goes to the next member below in read strength, so the read holds on a first part of the line and the write on a last part. Both parts are found by bisection. The points where both hold are then given the whole trial, including hold SNM and the held leakage, which are not monotone, in order along the line. The first that holds every row is a finalist. In the footprint of the known 9.462 um2 cell the line passes through that cell (PD 0.55/0.15, PG 0.42/0.175, PU 0.42/0.21).

A finalist's schematic is run through the mismatch samples as described in The finalists and the pick. If a sample fails, the search goes on along the line and then to the next footprints, and it ends without a cell only when no footprint is left. `--finalists 0` turns the samples off and picks the first feasible candidate.

Every simulated point is an Optuna trial. The search keeps four footprints open at once (`thoram.search.WINDOW`), and the pending checks of all four go to the study together as enqueued trials, so that both cores of a 2-core run have work; before, one check at a time left one job idle. The search waits until every trial of a batch has finished and reads the batch back in its own order, and what any check shows is known to all open footprints from then on. The window is fixed in the code and not taken from `--jobs`, so the same checks are made, and the same cell picked, with any number of jobs. A footprint's verdict counts only once every smaller footprint has one: a larger footprint that already holds a cell waits, and only the smallest open footprint samples a finalist. Which feasible member of the least feasible footprint is met first can depend on what the other open footprints' checks showed, so the window belongs to the search's definition; the least footprint does not depend on it (`test_footprint_of_the_pick_does_not_depend_on_how_many_footprints_are_open`, windows of 1 to 9 on the made-up cell).

A resumed study replays the search and finds its finished trials by their sizes and rows, so it makes only the trials that are missing, those that were asked for and not run included. A trial of a group check runs only that group's runs (the record marks it partial), and the runs that came closest to their limits in earlier checks go first, so a failing point usually stops after one run. A run that fails in ngspice fails the rows it was asked for and keeps its error, and the search goes on. `--trials` still caps the study: the trials asked for up to the cap are run, and a capped search reports its best trial but picks nothing. The record of the footprints goes to `size_footprints.csv` beside `size_trials.csv`: every footprint visited, with its result, the trial and its failing rows that left it (for a footprint left on what an earlier check showed, the trial of that stronger point) and the sizes. `size_trials.csv` names the check of each trial and, in its `leaves` column, the footprints that the trial left and on which rows. `size_footprints.png` plots every footprint at the least margin of the trial that left or picked it.

`tests/test_search.py` holds the search on a made-up cell in `tests/cases/search/` with no ngspice:

| case | test |
|---|---|
| least feasible footprint past smaller infeasible ones | `test_least_feasible_footprint_past_infeasible_smaller_ones` |
| two feasible members of one footprint, listed in both orders | `test_two_feasible_members_of_one_footprint_in_both_orders` |
| each row's strongest member holds, no point holds both | `test_footprint_where_each_row_alone_holds_but_no_point_holds_both` |
| five finalists fail their samples before a sixth holds | `test_five_finalists_fail_their_samples_before_a_sixth_holds` |
| a trial whose run fails | `test_trial_whose_simulation_fails_fails_its_rows_and_the_search_goes_on`, `test_trial_whose_run_fails_is_kept_with_its_error` |
| the same pick with one and two jobs | `test_same_pick_with_one_and_two_jobs` |
| a resumed study picks what an uninterrupted one picks | `test_resumed_study_picks_what_an_uninterrupted_one_picks` |
| the least footprint with any window of open footprints | `test_footprint_of_the_pick_does_not_depend_on_how_many_footprints_are_open` |
| the record names the trial and row that left each footprint | `test_record_names_the_trial_and_row_that_left_each_footprint` |

On the generator itself, `tests/test_search.py` holds the footprints of a small box (7,128 grid points): they rise, each grid point lies in exactly one of them at the generator's own footprint, the strongest members of each equal the front of its listed members, and every line runs through members from its read member to its write member with the read weakening at each step. `tests/test_size.py::test_short_footprint_search_leaves_the_smaller_footprints_and_resumes` runs `thoram size` with ngspice on the box of `tests/cases/size/range_pick.toml` (PD W 0.53 to 0.54 um, PG L 0.17 and 0.175 um): it leaves the four smaller footprints on the read at sf and 1.656 V, each with its trial and row in the record, picks PD 0.535/0.15, PG 0.42/0.175, PU 0.42/0.2 (9.400 um2), and a second call with the same settings makes no trial.

### Guard bands

A trial simulates the schematic at the nominal process corners, but the cell is signed off after extraction, and a real array holds cells with mismatch. Each binding row is therefore raised by a guard band in its unit. `thoram bands` (`make bands`, a step of `make cell`) derives the bands from runs of the committed cell and writes them to `design/guard_bands.toml` with the run that made them. A band has up to two parts, each the worst over the row's runs, and their sum is rounded up to 0.1 in the row's unit.

- The extraction part of every row is the loss of margin from the schematic to the extracted figure at the same corner and condition (`signoff sim ... --samples 0`, with and without `--schematic`).
- The mismatch part belongs only to the rows at the specification's own supply, 1.8 V, whose figure a mismatch row of the specification samples: read_snm and write_trip (`thoram.bands.mismatch_rows`). It is the distance from the nominal figure to the mean less three sigma of 40 fixed-seed samples of the cell's own schematic, at the corners of the mismatch row and of the finalists (read at tt and sf, write at tt, sf and fs), the same samples that `thoram size` takes of a finalist. The mean is taken because a noise margin is the lesser of two lobes, so mismatch lowers its mean as well as spreading it.

The rows at the levels, read_snm_levels and write_trip_levels at VDDC 1.656 and 1.944 V, and hold_snm keep the extraction part alone. The supply assignment exists to absorb the spread at the levels: a column whose cells miss at one level is given another, which is the paper's case against guard-banding for the worst cell (Section I). Hold is not sampled by the specification. `thoram bands` still runs 40 extracted samples at tt, sf and fs at each level and keeps their spread on record in the file's `[[spread]]` tables, and the datasheet gives it (Mismatch at the supply levels) with that run.

The spread grows as the devices shrink (sigma of Vt goes as one over the square root of W L), so a mismatch part taken from one cell is too small for a smaller one. The read band of the first-pass cell (87.7 mV) is about two thirds of the committed cell's own (139.6 mV), and the TPE study's cell showed the same (The TPE study's cell and its own bands, below). `thoram size` therefore makes the 1.8 V bands the pick's own.

1. Round 1 searches with the bands of the file.
2. The picked cell's finalist samples, which the search has already run, give its own mismatch parts by the same rule, and its own band is the file's extraction part plus that.
3. When every own band equals, to the 0.1 of the file, the band the round searched with, band and pick agree and the pick is written. Otherwise the next round searches with the pick's own bands and the file's bands of the other rows.

A round with other bands is a study with other settings, so it has its own study file (`--study FILE` takes `FILE-roundN` from the second round on, and a database given with `--storage` holds a study a round, named by its settings). Each run's figures do not depend on the band, so a later round reads the figures of a candidate that an earlier round simulated and runs only what is new. The rounds are counted, never timed: after `--rounds` (4 by default) without agreement, the command stops with a `thoram:` error that names, for each row that differs, the band searched with and the pick's own, and writes no pick. `doc/size_rounds.csv` records each round: the bands it searched with, its pick and the pick's own bands. A band given with `--band ROW=VALUE` is held as given and is not iterated.

Agreement means that the pick holds every nominal row with its own band, and that every smaller footprint fails some row with that band. A smaller cell spreads at least as wide, so its own band is no smaller, and it would fail with its own band too. That is an argument from the trend of sigma with area, not a check of each smaller footprint's own samples, which would cost 200 runs a footprint.

`tests/test_bands.py` holds the iteration on a made-up model of sizes, margins and own bands, with no ngspice:

| case | test |
|---|---|
| a band that grows between two rounds, moving the pick up | `test_band_that_grows_moves_the_pick_up_until_they_agree` |
| a band that shrinks between two rounds, moving the pick down | `test_band_that_shrinks_moves_the_pick_down_until_they_agree` |
| picks that never settle, stopped by the round count with both figures named | `test_round_limit_names_the_band_searched_with_and_the_picks_own` |
| a round without a pick, and no rounds asked | `test_rounds_end_without_a_pick_and_zero_rounds_stop` |

`tests/test_size.py::test_own_band_by_hand_takes_the_worse_corner_in_both_orders` holds the own band of a made-up finalist to a hand calculation, with the wider corner first and second, and `tests/test_trial.py::test_known_figures_are_judged_and_not_run_again` holds the reuse of an earlier round's figures.

The near-minimum cell of the design review (DR-19; PD 0.42/0.15, PG 0.42/0.15, PU 0.42/0.20, 8.707 um2, `tests/cases/size/near_minimum.toml`) shows why a band of extraction alone is not enough. Run on 2026-12-25 with the finalist's samples (`thoram.size.sample_finalist` on its schematic, 40 samples at each corner, outside the repository), 10 of its 80 read samples fail, the least at sf being 13.27 mV (sample 18). Its own bands are 180.0 mV for the read and 162.4 mV for the write, and with them its trial misses read_snm by 99.15 mV at sf (nominal 200.85 mV); it holds read_snm_levels without a band by 17.46 mV. `tests/test_size.py::test_near_minimum_cell_fails_the_read_with_its_own_band` holds the read at sf with that band.

The extraction parts are zero for every row of the committed cell and of the first-pass cell, because these benches are DC sweeps and the extracted netlist differs from the schematic only by wiring without resistance (`parasitics` is not `rc`), so both views give the same nominal figures to the printed digit. The band of a row is applied at every corner, although its mismatch part is the worst corner's, so it is conservative where the row has room.

### The finalists and the pick

A trial judges the nominal corners only. The mismatch rows of the specification (`read_snm_mc` and `write_trip_mc`, every one of 40 fixed-seed samples at their own corners) are judged on the finalists. The footprint search samples each feasible candidate in footprint order until one holds (The footprint search). The TPE study samples the five smallest feasible trials with distinct sizes (`--finalists`), as below. Each finalist's schematic is run with `signoff sim signoff/bitcell.toml read write --schematic --samples 40` at the rows' corners (read at tt and sf, write at tt, sf and fs), and the winner is the smallest finalist whose every sample holds each row's bare limit. A finalist with one failing sample is passed over for the next one. `--pick FILE` writes the winner to the sizes file with a header that names the trial, the trial count, the seed and the command, and `--report DIR` writes the record of the study there: every trial with its sizes, footprint and worst figures (`size_trials.csv`), every sample of every finalist (`size_finalists.csv`) and, for the TPE study, a Pareto plot (`size_pareto.png`; the footprint search writes `size_footprints.csv` and `size_footprints.png` instead). With no finalist that holds, the sizes file is left as it was and the command fails.

`--hold ROW` holds a stretch row like a binding one. `make cell` holds the leakage row (100 pA at every corner), because a first study without it picked a pull-up of 0.42/0.155 um that leaks 275 pA at fs, and a cell that several chips reuse should not leak that much where the stretch row asks for 100 pA.

### The search behind the committed cell

`make cell` ran on 2026-12-25 with the bands that `thoram bands` had taken from the cell committed before (PD 0.515/0.15, PG 0.42/0.175, PU 0.42/0.175, 9.317 um2, the pick of the footprint search with the first-pass bands): read_snm 132.6 mV and write_trip 118.3 mV, and no mismatch band at the levels or on hold. Its search step was

```
thoram size --trials 2000 --hold leakage --start design/thoram_bitcell.toml --pick design/thoram_bitcell.toml --report doc
```

and its rounds (`doc/size_rounds.csv`) were:

| round | bands searched with (read, write) | trials | finalists sampled | pick | pick's own bands (read, write) |
|---|---|---|---|---|---|
| 1 | 132.6, 118.3 mV | 1665 | 86, all but the last failing | PD 0.49/0.15, PG 0.42/0.175, PU 0.42/0.175, 9.213 um2 | 139.6, 107.4 mV |
| 2 | 139.6, 107.4 mV | 1013 | 21, of which 19 with their samples from round 1 | the same cell | 139.6, 107.4 mV: they agree |

A second `make cell`, on a clean clone on 2 cores the same day, started from the committed band file, which then held the committed cell's own bands (139.6 and 107.4 mV). It agreed in round 1 with 1011 trials and 21 finalists sampled, picked the same cell (trial 0, the start cell of `--start`), and every file it wrote but the search's record came out the same as the committed one. The committed record (`doc/size_rounds.csv`, `doc/size_trials.csv`, `doc/size_finalists.csv` and `doc/size_footprints.csv`) is that run's.

Without a mismatch band at 1.656 V the read at sf and 1.8 V sizes the cell. Of the 306 footprints under the pick (`doc/size_footprints.csv`, the same in round 2 of the first run and in the second run), 242 were left because every strongest member fails read_snm, 37 because the held leakage fails on the line, 7 because the finalists of their line fail their samples, and 20 more were passed over as their finalists failed; the picked cell holds read_snm with its own band by 6.63 mV at sf. In round 1 the footprints from 9.068 um2 up held every nominal row, but each of their 85 failing finalists failed on one read sample, sample 18 at sf (94.0 to 118.67 mV), and that sample rose by about 3.4 mV for each 5 nm of pull-down width. The picked cell's sample 18 reads 121.86 mV, its least read sample; its least write sample is 491.64 mV (fs, sample 11). `thoram bands`, the step of `make cell` after the electrical figures, then took the bands of the committed cell again from its own schematic samples and wrote read_snm 139.6 mV (tt, mean 300.30, sigma 32.72 mV) and write_trip 107.4 mV (fs, mean 576.68, sigma 41.47 mV), the bands that the cell was searched with. Sign-off passed.

| trial | PD | PG | PU | footprint | read SNM at sf, 1.8 V | least of 40 read samples (tt, sf) | least of 40 write samples (tt, sf, fs) | result |
|---|---|---|---|---|---|---|---|---|
| 0 of the second run (1012 of round 2 of the first) | 0.49/0.15 | 0.42/0.175 | 0.42/0.175 | 9.213 um2 | 266.23 mV, 6.63 mV over 259.6 | 121.86 mV (sf, sample 18) | 491.64 mV (fs, sample 11) | picked |

The first run did not stay within its budgets, and it was not one run. On 2 cores (`taskset -c 2,3`, a clean clone) round 1 had not ended after 72 min, because each failing finalist cost about 80 s of 200 sample runs; it was stopped, the sampling was changed to run one corner at a time with the weakest first and to stop at the first failing corner (about 20 s for a failing finalist; a finalist that holds still gets all 200), and the same study was resumed. The search then ended in round 2 after 83 min more, 2 h 35 min in all against the 40 min of `thoram size` and the 70 min of `make cell`. Its calibration then stopped on the pass gate's linear fit (the review table's S-14). A copy of the study, made while the 2-core run was in round 1, was run on to the same pick and the same own bands with 4 jobs (`taskset -c 4-7`), and after the fit was mended the whole `make cell` was run again there from that study: it found every check and sample of both rounds in the studies, made no new trial and ran the rest in 1015 s, with SIGNOFF PASS. The committed files come from that run. Why the search is slow now: a check that holds the read runs all 15 read runs before the next group, and with the read at 1.8 V binding the search visited 372 footprints in round 1 and made 2678 trials in both rounds, where the footprint search with the first-pass bands needed 608 trials.

The second run is the one a fresh clone makes, because the committed band file is the committed cell's own: `taskset -c 0,1 make cell` with an empty HOME took 59 min 13 s in all (3553 s, SIGNOFF PASS), within the 70 min of `make cell`, of which the search took 42 min 21 s, over the 40 min of `thoram size`. A third run of the same kind later that day, after the write pulse came to be bisected at every corner and level, took 64 min 55 s in all (3895 s, SIGNOFF PASS), of which the search took 35 min 20 s with the same 1011 trials, and wrote every file equal to the committed one (Budgets). A change of the specification or of the kit that moves the bands again needs a second round, as the first run did, and then takes longer.

`doc/size_footprints.csv` lists every footprint visited in the last round with its result, the trial that left it and that trial's failing rows, and `doc/size_trials.csv` every trial of that round with its check and the footprints it left. For a footprint left by its line, the record names the first point past the read's part of the line (or the last before the write's part), or a failed point at least as strong, with its trial and failing row.

![Footprints visited by the search, at the least margin of the trial that left or picked each](size_footprints.png)

The plot (`doc/size_footprints.png`, written by the same run) shows each footprint of the last round at the least margin, over its band, of the trial that left or picked it.

The picked cell against the first-pass cell and the two cells picked before it, all on the schematic:

| | first-pass cell | TPE study's cell | footprint search, first-pass bands | picked cell, own bands |
|---|---|---|---|---|
| PD, PG, PU | 0.65/0.15, 0.42/0.15, 0.42/0.25 | 0.545/0.15, 0.42/0.175, 0.43/0.21 | 0.515/0.15, 0.42/0.175, 0.42/0.175 | 0.49/0.15, 0.42/0.175, 0.42/0.175 |
| cell ratio, pull-up ratio | 1.548, 0.600 | 1.514, 0.853 | 1.431, 1.000 | 1.361, 1.000 |
| footprint | 4.76 by 2.075 um, 9.877 um2 | 4.57 by 2.075 um, 9.483 um2 | 4.49 by 2.075 um, 9.317 um2 | 4.44 by 2.075 um, 9.213 um2 (6.7 percent under the first-pass cell) |
| worst read SNM (sf, 1.656 V) | 216.61 mV | 213.33 mV | 210.93 mV | 202.93 mV |
| worst write trip | 550.64 mV | 516.64 mV | 480.65 mV | 485.65 mV |
| worst hold SNM | 344.92 mV | 355.67 mV | 364.76 mV | 364.08 mV |

The pull-down is narrower again. Without a band at the levels the read at 1.656 V has room (82.93 mV over the bare limit at sf), and the cell is sized by the read at 1.8 V with its own mismatch band. The footprint splits as follows (`thoram.layout.bitcell.breakdown`, which `tests/test_layout.py` holds to the footprint and to the drawn diffusion):

| width part | first-pass cell | picked cell |
|---|---|---|
| column edges, half a poly spacing and a poly end cap each side | 0.47 um | 0.47 um |
| n-diffusion strips of PD and PG, the wider, both halves | 1.30 um | 0.98 um |
| n-well isolation: n-diffusion to n-well (0.34 um) and n-well around the p-diffusion (0.18 um), both sides | 1.04 um | 1.04 um |
| pull-ups, both | 0.84 um | 0.84 um |
| cross-coupling poly contacts between the pull-ups | 1.11 um | 1.11 um |
| width | 4.76 um | 4.44 um |

| height part | both cells |
|---|---|
| lower edge, n-well around the pull-ups' p-diffusion | 0.18 um |
| device rows, two gate rows and three contact rows | 1.20 um |
| taps: the butted p-tap, the p-tap of the left strip and the n-tap, with their spacings | 0.56 um |
| upper edge, half a diffusion spacing | 0.135 um |
| height | 2.075 um |

As area, the devices with their contacts and cross-coupling take 4.44 um2 of the picked cell (4.92 in the first-pass cell), the n-well isolation 1.58 um2, the column edges 0.71 um2 and the taps 2.49 um2 (2.67), that is 27 percent of the cell. The n-well sits in the middle of each cell, so the wells of neighbouring columns are 2 x (0.235 + 0.98 / 2 + 0.34) = 2.13 um apart, above the 1.27 um well spacing of the rules, and each column can take its own supply at no extra width. The taps are the largest part that the sizes can't reach. Every cell carries its own, so a strap row every few cells, as large arrays use, would save most of that quarter; it is not drawn here.

### The TPE study's cell and its own bands

The bands that the study used came from the first-pass cell. `thoram bands --out ... --build ...` was run again on the former cell (the TPE study's pick, 9.483 um2) on 2026-12-24 (same method, 40 extracted samples at tt, sf and fs, outside the repository), and its mismatch is clearly wider. The sigma of the read SNM is about 30 mV at every corner and level, against 19 to 23 mV for the first-pass cell, although the pull-down lost only 16 percent of its area.

| row | band of the first-pass cell | band of the former cell | where the former cell's part is largest |
|---|---|---|---|
| read_snm | 87.7 mV | 128.1 mV | fs, mean 370.28, sigma 30.34 mV |
| read_snm_levels | 90.9 mV | 129.4 mV | fs at 1.944 V, mean 437.74, sigma 30.74 mV |
| write_trip | 133.1 mV | 129.0 mV | fs, mean 594.81, sigma 46.37 mV |
| write_trip_levels | 161.4 mV | 102.2 mV | fs at 1.944 V, mean 542.81, sigma 42.77 mV |
| hold_snm | 67.1 mV | 88.6 mV | sf at 1.0 V, mean 337.46, sigma 23.44 mV |

Where the read binds, at sf and VDDC 1.656 V, the former cell's 40 extracted samples have a mean of 178.90 mV, a sigma of 29.14 mV, a mean less three sigma of 91.49 mV and a least sample of 84.40 mV, under the 120 mV of the read_snm_levels row. The specification judges mismatch at VDDC 1.8 V only (`read_snm_mc` and the 3-sigma rows, at tt and sf), where the former cell held with 142.1 mV least and 152.16 mV for the mean less three sigma at sf, so sign-off passes. A cell that several chips reuse should still hold its guard band at every level, so the band and the pick are not yet consistent, and `thoram:bands` in `signoff/pending` holds the item. The picked cell of the footprint search is smaller still and sits 0.03 mV over the same bands, so its own bands are likely wider again; they are not measured here. The TPE study with the former cell's bands in place of the committed ones (`thoram size --trials 2000 --jobs 4 --hold leakage --start design/thoram_bitcell.toml`, run on a copy on 2026-12-24) found 36 feasible trials and its best at 10.313 um2 (PD 0.605/0.15, PG 0.42/0.18, PU 0.57/0.195), larger than the first-pass cell. A stronger pull-up is its way to a wider read margin at sf. Those bands are conservative, because each is the worst corner's mismatch applied at every corner.

Forty samples are also a thin base for three sigma. A check of each finalist's own spread was tried on 2026-12-24 and kept out of the tool: 40 schematic samples at the run where each binding row came closest to its limit, with the mean less three sigma held to the bare limit. On the schematic both the former cell (94.19 mV) and the first-pass cell (103.72 mV) fell short at sf and VDDC 1.656 V. The first-pass cell's extracted samples had given at least 125.7 mV there (its band run above), and its schematic sigma at sf and 1.8 V was 27.28 mV against 18.78 mV extracted, while 200 samples of both views agree at about 23 mV (Mismatch samples of the two views). A pick made on such a check would turn on which devices the 40 draws hit. The band iteration (Guard bands) takes the 1.8 V bands from the same 40 schematic samples that the specification's mismatch rows judge, so that band and finalist check speak of the same draws, and leaves the levels unbanded. A band from more samples than 40 is not built; the study's population gives the spread of 10,000 instances at tt.

The TPE study was not exhaustive either. PD 0.55/0.15, PG 0.42/0.175, PU 0.42/0.21 (`tests/cases/size/smaller.toml`, 9.462 um2) was 0.02 um2 smaller than its pick and holds every row with the committed bands, 3.4 mV over on the read at sf and 1.656 V (`thoram trial`), but none of its 2000 trials drew it. The footprint search left it behind as larger than its pick, and `tests/test_size.py::test_no_known_cell_smaller_than_the_pick_holds_every_row` holds every sizes file of `tests/cases/size` under the pick to a failing row.

### Models of a trial

Loading the kit's models is most of the cost of a plain run. `thoram.models` therefore writes, per corner, an extract of the kit's corner section that holds only the subcircuits of sky130_fd_pr__nfet_01v8 and sky130_fd_pr__pfet_01v8, the option cards and the parameters these two use, directly or through other parameters. It is about 10,750 lines against some 70,700 in the 118 files that the sf section reads, and it goes into a cache folder outside the repository (`$XDG_CACHE_HOME/thoram/models`, or `~/.cache/thoram/models`), named by its content. The parameters matter more than their number suggests. The section's parameter files define about 1,560 parameters, of which the two devices use 75. Under `ngbehavior=hsa`, which the kit needs, an extract that kept them all ran a read deck in about 0.6 s, against about 0.3 s with the 75 alone.

`tests/test_models.py` runs the read at sf and 1.656 V, the write at fs and 1.944 V, the hold at sf and 1.0 V and the leakage at fs on the extract and on the kit's whole section, for the least cell of the range, the committed cell and the greatest cell of the range, whose devices fall in different model bins, and holds every figure equal. `tests/test_trial.py` runs the committed cell's trial at tt and sf and `signoff sim signoff/bitcell.toml BENCH --schematic --corner tt,sf --samples 0` for the read, hold, write and leakage benches, and holds all 16 figures within 1 mV (1 fA for the leakage). They agree to the printed digit.

One trial of the cell committed then (PD 0.545/0.15, PG 0.42/0.175, PU 0.43/0.21; `thoram trial --models M`, all 40 runs, one core) was timed as a whole process on 2026-12-24, three runs of each model source in turn after a warm-up, on one pinned core:

| models | wall time, median (min to max) | against the extract |
|---|---|---|
| the extract | 17.9 s (16.4 to 18.8) | 1 |
| the plain `.lib sky130.lib.spice CORNER` call, one process a run | 191.3 s (174.6 to 198.5) | 10.7 times slower (9.3 to 12.1, run by run) |
| the kit's corner section file by file, as sign-off loads it (five runs each) | 23.0 s (21.5 to 26.1) | 1.24 times slower (1.13 to 1.47) |

The plain library call is the naive flow. It makes ngspice read the files of every corner of the library, not just the one asked for, which costs about 4.3 s a run. Sign-off already names the section's files one by one, and against that the extract saves only the model load of about 0.2 s a run, because the DC sweeps themselves (about 0.3 s for a read, 0.5 s for a write) are most of what is left. All three sources printed the same figures.

A first study of 40 trials with no guard bands, on 2 cores, started from the cell committed then (the first-pass cell; `thoram size --trials 40 --jobs 2 --start design/thoram_bitcell.toml`, 2026-12-24) took about a minute, because 33 trials were pruned before any run. It ended with 6 feasible trials and the best at 9.421 um2, 19.51 mV over the read limit at sf and VDDC 1.656 V. The smallest cell of the range (every device at 0.42/0.15, 8.536 um2) also meets every binding row on the schematic, 27.89 mV over the read limit at the same place, but its short pull-up leaks 385 pA at fs against the 100 pA of the stretch row, which the study records and does not hold. Without guard bands for extraction and mismatch, these are not cells to ship. The study with the bands, which picked the committed cell, is described in The finalists and the pick above.

## Column bench

The column bench `benches/column.sp`, written by `python3 -m thoram.column`, runs thoram_column16 with the periphery of one column at its WL0 end. That is the precharge pfets and their equaliser, two write drivers and a StrongARM sense amplifier. Every wordline and precharge_n is driven by two inverters of kit devices sized for a row of 32 cells, so the PWL sources drive only the inverter inputs, the write-driver gates and sense enable.

Each wordline carries its own cell of the column and a capacitor of 70.835 fF for the other 31 cells of its row. That is 31 times 2.285 fF, the wordline capacitance of one extracted cell at tt. We took it as charge over voltage while WL ramps from 0 to 1.8 V in 2 ns, with Q at 0 and both bitlines at the supply (`tests/cases/wordline_capacitance.sp`, which `tests/test_column.py` reruns and holds within 5 percent). precharge_n carries the gates of the bench's column and those of the other 31 columns, drawn as one device of the total width for each of the three (77.5 µm of pfet gate in all).

| driver | stages, nfet and pfet W (L 0.15 µm) | load | 10 to 90% edges at tt |
|---|---|---|---|
| wordline, one a row | 1 and 2 µm, then 4 and 8 µm | 73 fF | rise 116 ps, fall 84 ps |
| precharge_n | 1.5 and 3 µm, then 6 and 12 µm | 84 fF | rise 88 ps, fall 76 ps |

The first stages present 3.8 and 5.7 fF (charge over voltage on their inputs, scratch run), so both chains have a fan-out of about 4 a stage. The wordline reaches its 50% point 129 ps after that of its stimulus. The wordline edges are from the sign-off run below and the precharge edges from the same deck at tt with precharge_n probed as well (scratch run, 2026-12-24).

The post script `benches/column.py` prints five figures for each run.

| figure | meaning |
|---|---|
| `split_mv` | BL less BLB in the direction read, 2 ns after the 50% rise of WL15, the lesser of the two split reads (row `bitline_split`) |
| `t_split_ps` | time from the 50% rise of WL15 to a split of 100 mV, the slower of the two split reads |
| `read_ua` | DC read current of the far cell, the lesser of its two stored values |
| `pattern_errors` | pattern reads that sensed the wrong value or none |
| `pattern_checks` | pattern reads compared |

`read_ua` comes from two cycles at the end of the pattern in which WL15 is raised while the precharge stays on. The far cell then draws a steady current from the precharge, which is taken from the column's ground over 1 ns late in the wordline pulse. The precharge is too weak to hold the bitline at the supply against the cell, so it settles at 1.365 V at tt. With the bitline at 1.8 V the same cell draws 131.6 µA at tt, 5 percent more (operating point of the schematic cell, scratch run, 2026-12-24).

The sign-off run `signoff run signoff/bitcell.toml -j 3` of 2026-12-24 gave these figures at VDDC 1.8 V. VDDC 1.656 V and 1.944 V move `read_ua` by about 3 percent and `t_split_ps` by less than 1 ps.

| corner | `split_mv` | `t_split_ps` | `read_ua` |
|---|---|---|---|
| tt | 1888.00 | 31.7 | 125.82 |
| ss | 1883.94 | 43.3 | 99.10 |
| ff | 1891.75 | 22.2 | 154.79 |
| sf | 1885.68 | 21.6 | 143.49 |
| fs | 1889.66 | 40.1 | 106.57 |

The split row reads the whole precharge level at every corner. BL carries 16.0 fF with the periphery and falls at about 7 V/ns, so it is empty some 0.3 ns after the wordline rises and the split 2 ns later says nothing about the cell's timing. `t_split_ps` is the figure that does.

`tests/test_column.py` checks both new figures at tt. The slope of BL in the split read of a 0, fitted from WL15 at 90% of its swing to a split of 600 mV, is 7.08 V/ns against 125.82 µA over 15.98 fF, or 7.87 V/ns (held within 25 percent). It is lower because WL15 is only 90 to 97 percent up in that window. The test runs the bench with a 5 ps step, because sign-off's 20 ps step leaves one or two samples in the 40 ps window. The operating point of the pass gate and pull-down alone, at the bench's bitline level, gives 125.82 µA, the same as `read_ua` (held within 10 percent).

### Bitlines above the supply and below ground

Once the precharge turns off, the bitlines float above the supply. On the extracted column at tt, BLB peaks at 1.915 V and BL at 1.894 V, and after a write they sit at -71 mV and -63 mV. Two couplings lift a bitline and one pulls it down, and a real column sees all three, so the bench keeps them.

The precharge pfets and the equaliser pass charge into the bitlines as precharge_n rises. Most of it flows while they are still on, as the current of their gate capacitance on the rising edge that the channel carries to the bitline, and the rest comes through their gate-to-drain overlap once they are off. This lifts BL by 68 mV and BLB by 80 mV, because the extracted BLB has 3.1 fF less wiring capacitance than BL. How much of it arrives depends on the edge, as scratch runs of the column and its periphery alone showed (precharge_n ramped from 0 to 1.8 V, every wordline low, tt, 2026-12-24).

| precharge_n ramp | 20 ps | 100 ps | 300 ps | 1 ns | 3 ns |
|---|---|---|---|---|---|
| BL rise | 77 mV | 69 mV | 54 mV | 35 mV | 24 mV |
| BLB rise | 95 mV | 80 mV | 61 mV | 40 mV | 28 mV |

The wordline of the cell being read then couples into the bitline that stays high, through 0.11 fF of wiring to BL and 0.13 fF to BLB in the extracted cell and the pass gate's overlap. It adds 18 mV on BL and 26 mV on BLB. Below ground, the write driver's gate falls while its bitline is at 0 V, and its overlap and channel charge pull the bitline down by 57 mV (BL) and 71 mV (BLB).

The bench with ideal edges straight onto the wordlines and precharge_n gave nearly the same figures (scratch run of the former deck, tt, 2026-12-24). The driven precharge_n edge is as fast as the former ideal one, so the ideal edge was not what lifted the bitlines.

| on the extracted column at tt | ideal edges | driven |
|---|---|---|
| rise at precharge off, BL and BLB | 68.7 and 80.5 mV | 68.3 and 79.8 mV |
| rise as the wordline goes up, BL and BLB | 18.7 and 26.4 mV | 18.1 and 25.9 mV |
| peak, BL and BLB | 1.893 and 1.914 V | 1.894 and 1.915 V |
| least, BL and BLB | -63.9 and -72.8 mV | -62.6 and -71.3 mV |

The figure of about 2.0 V comes from the schematic column, whose bitline has only its devices' capacitance (4.2 fF with the periphery, against 16.0 fF after extraction), so the same charge lifts it further. It peaks at 2.059 V and dips to -161 mV with ideal edges (scratch run of the former deck), and at 2.033 V and -157 mV driven (`signoff sim signoff/bitcell.toml column --schematic --corner tt`, 2026-12-24). Sign-off runs the extracted column. The write-driver gates and sense enable still come straight from PWL sources with 100 ps edges, which is no faster than a small gate gives them.
