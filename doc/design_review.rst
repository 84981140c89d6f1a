Design review
=============

The plan of thoram has been through four reviews: the design review of the
architecture (DR-1 to DR-13), a second review of the plan (SR-1 and SR-2), a
review of the second turn's work items (DR-14 to DR-18) and a review of the
third turn's (DR-19 to DR-23; DR-20 to DR-22 belong to the column switch).
A-1 is a case of the array bench. G-1 to G-4 are
cases of the layout generator over its size range, B-1 to B-3 cases of the
first-pass bounds, M-1 to M-3 holes in the measurements and ``thoram check``,
X-1 the temperature crossings, V-1 to V-5 the views that other chips reuse,
C-1 to C-6 the column's read timing and the datasheet's electrical figures, S-1 to S-14
cases of the search over the corners and its guard bands, and P-1 to P-9 cases of the study's population. Every case needs a test or
a run in this project. The fix is the rule that the plan now follows, whether
or not its part is built. Where the part is not built yet, the table says so
and names the row of ``signoff/pending`` that holds it, if there is one.

Severity is high where a wrong cell or figure would be signed off or a chip
would fail, medium where a check or a budget could be overrun or mislead, and
low where only the reporting is affected.

Cases
-----

.. list-table::
   :header-rows: 1
   :widths: 30 8 28 34

   * - Case
     - Severity
     - Fix, or the reason for none
     - Test or run
   * - DR-1. Trials merged every bench into one deck per corner, so hold ran
       at 1.8 V and the optimiser judged a figure that sign-off never
       measures.
     - medium
     - Trials run each bench deck unchanged, one process per bench, corner
       and condition, with the parameters set as sign-off sets them.
     - ``tests/test_trial.py::test_trial_figures_equal_signoff_sim_at_tt_and_sf``
       runs the committed cell's trial and ``signoff sim BENCH --schematic``
       for the read, hold, write and leakage benches at tt and sf and holds
       all 16 figures within 1 mV (they agree to the printed digit).
       ``tests/test_models.py`` holds the figures of the two-device model
       extract equal to those of the kit's whole section at three sizes.
       Fixed.
   * - DR-2. Only the column of 16 was tiled, so the abutment of columns side
       by side was never checked.
     - high
     - A tile mirrored as in an array joins sign-off's cells. It is
       ``thoram_tile3x3`` and not the planned two by two tile (SR-1).
     - ``signoff run signoff/bitcell.toml`` runs DRC and LVS on
       ``thoram_tile3x3`` and ``thoram_column16`` beside the cell. Covered.
   * - DR-3. The sense time was to be chosen from data at the sense time
       only, so the weakest instance could need more than 1.944 V and the
       fixed and four-level designs would lose equal yield.
     - high
     - Current is recorded over the supply grid. The sense time lets the
       weakest instance just reach 100 mV at 1.944 V, and the misses are
       reported at 1.8 V.
     - ``thoram study assign`` takes the sense time as the slowest time to
       100 mV of the population at 1.944 V and runs the fixed design there.
       ``tests/test_assign.py`` holds the sense time with the slow instance
       first and last, and the weakest instance passing exactly at 1.944 V
       and failing one grid point under it. On the CI population (500
       instances of seed 20261224, the committed cell) the sense time is
       73.72 ps and 2 instances miss 100 mV at 1.8 V
       (``tests/cases/study/ci_assign.txt``). On
       the 10,000 instances of ``make study`` (2026-12-25, the committed
       cell of 9.213 um2) the sense time is 76.44 ps and 4 instances miss 100 mV
       at 1.8 V, against the paper's 13 (study report). Fixed.
   * - DR-4. C read off the extracted capacitors misses the pass-gate
       junctions, so development came out up to 2x fast and every energy
       about 2x low.
     - high
     - C is measured by simulation on the extracted column (charge over
       voltage), and the energy check runs on the extracted
       ``thoram_column16``.
     - ``tests/test_column.py::test_bitline_slope_matches_read_current``
       measures C by charge over voltage on the extracted column with the
       bench's periphery (15.98 fF), and ``make electrical`` gives it per
       cell at every corner (C-5).
       ``tests/test_energy.py::test_read_energy_matches_the_formula`` reads
       the far cell of the extracted ``thoram_column16`` at tt and 1.8 V
       with a wordline pulse as wide as the CI study's sense time (72.6 ps),
       integrates the charge of the precharge supply less that of a cycle
       without a wordline, and holds its energy to C Vbl Vdd with the
       column's own C (charge over 100 mV about 1.8 V with the bench's
       periphery, 15.839 fF) within 15 percent: 4.5438 against 4.5403 fJ,
       +0.08 percent (2026-12-24). C summed from the extracted capacitors
       (9.726 fF) fails it by about 39 percent. Hand cases 15.1 percent
       over and under fail. Fixed.
   * - DR-5. The paper's savings are E_fixed / E_config - 1, so an exact
       match printed as 1 - E_config / E_fixed would read as a shortfall.
     - low
     - Both bases are printed beside the paper's values.
     - ``tests/test_assign.py::test_savings_on_both_bases`` holds 1758 and
       1480 fJ to 18.78 and 15.81 percent, and the reversed pair to the
       negative figures. The study report prints both bases beside the
       paper's. Fixed.
   * - DR-6. Levels were assigned on bitline development alone, so a cell
       that loses its read margin at VDDC 1.656 V or its write margin at
       1.944 V counted as a pass.
     - high
     - Benches take VDDC from ``{vddc}``. Binding rows hold the read, write
       and pattern at 1.656 V and 1.944 V, and a level passes only with
       development, read stability and writability.
     - Rows ``read_snm_levels``, ``write_trip_levels`` and
       ``pattern_errors_levels`` are measured after extraction at all five
       corners by ``signoff run signoff/bitcell.toml``. A group passes a
       level in ``thoram study assign`` only when every cell reaches 100 mV
       at the sense time and has a positive read SNM and write trip there.
       ``tests/test_assign.py`` holds a group that fails the write at
       1.944 V only (failed by the paper's algorithm, 1.656 V in the
       lowest-passing variant), one that passes at the top only and one that
       fails the read everywhere, and counts the failures by kind. Fixed.
   * - DR-7. With one nodeset per deck the BLB write started with nothing to
       pull down, a cell settled in the other state passed, and a cell that
       never flips voided the run.
     - high
     - Two instances with a nodeset each, swept together, a start-state
       check that fails loudly, and 0 mV when the cell never flips.
     - ``benches/write.sp``. ``tests/test_trip.py`` runs a sweep that starts
       flipped and one whose lead is just under half the supply (both
       errors), one that never flips (0 mV), unequal sides in both orders,
       a dip that does not cross, and a garbled, a short and a missing file.
       ``tests/test_write_transient.py`` holds the bitline 20 mV either side
       of the measured trip in a transient. Covered.
   * - DR-8. A butterfly with one lobe has no largest square, so an exception
       voided the run or an unsigned gap printed a positive SNM for a cell
       that flips.
     - high
     - A signed diagonal gap per lobe with the smaller one printed. Only
       missing or garbled curves are errors.
     - ``tests/test_measure.py`` holds one lobe, its mirror, a touching
       lobe, truncated, short, garbled and NaN files and a missing file. The
       fault ``widened_pass_gate`` (PG 0.8 µm, the widest of the size range)
       is caught by ``spec:read_snm_levels`` at 82.15 mV (sf, VDDC
       1.656 V) in ``signoff run signoff/bitcell.toml`` on 2026-12-24.
       Covered.
   * - DR-9. One fixed seed for twenty decks of the same text gives the same
       500 cells twenty times, and a new seed at every supply point mixes
       cells in one curve.
     - high
     - The seed is the base plus the deck index, the same across a deck's
       supply points, with a reference figure per instance.
     - ``thoram study population`` runs each deck twice, once in each
       stored state, with the seed base + k, and every instance prints the
       current of PD1 with Q forced to 0.1 V, QB to 1.8 V and the wordline
       low. ``tests/test_population.py`` stops a deck whose reference moves
       between its two runs and two decks whose references repeat, holds
       one seed to the same table twice and another seed to another one,
       and holds the deck of seed 6 equal to deck 1 of base 5. Fixed.
   * - DR-10. Stretch rows in ``signoff/pending`` would block every release
       and cover nothing.
     - medium
     - The pending list holds unmet binding rows and unbuilt items only.
       Stretch rows are shown in the datasheet.
     - ``signoff/pending`` holds no stretch row.
       ``signoff run signoff/bitcell.toml`` prints both stretch rows as
       notes without gating (leakage 14.106 pA at fs, ``read_snm_mc``
       210.05 mV at sf sample 18, both met). Covered.
   * - DR-11. Trials included the 16-cell pattern transient, so 100 trials
       took about 5 hours on 2 cores.
     - medium
     - Trials run the DC benches and leakage only. The column bench runs on
       the winner and in sign-off.
     - A trial runs 40 DC and leakage runs and no column run (sizing note,
       The search over the corners), 17.9 s for the first-pass cell on one
       core. The column bench runs only in sign-off, 15.3 to 17.5 s at tt on
       one core. ``thoram size`` at its default 2000 trials with the Monte
       Carlo of the five smallest took 17 min 6 s on 2 cores in ``make
       cell`` on 2026-12-24, against 40 minutes (Budgets). Fixed.
   * - DR-12. The population as transients on a supply grid cost about 15
       CPU-hours, and the CI study about 13 minutes, with no budget.
     - medium
     - One DC sweep of VDDC per deck in 4 mV steps, with development as
       I t / C.
     - The read current is one DC sweep of VDDC in 4 mV steps a deck, as
       planned, and each instance's time to the split comes from six DC
       sweeps of the wordline (DR-17). The margins are batched too, but the
       write is a ramp (P-3) and a deck holds 5 instances, not 500 (P-6).
       On equal output, the time to 100 mV of 200 instances at all 101
       grid points in both states, the batched sweeps took 27.6 CPU
       seconds and column-read transients 3588 CPU seconds, 130 times as
       long (``python -m thoram.study.timing``, the two commands once each
       in turn, the transients in four processes, pinned to four cores
       while the 10,000-instance population ran on two others,
       2026-12-24). At a single supply the transients take 32.5 CPU seconds
       against 18.1 for the batched sweeps (1.8 times, median of three
       pairs on one pinned core), because the wordline sweeps cost more
       than the transients of a single cell on a lumped bitline. Both
       figures are in the study report (``doc/study_timing.toml``). The
       ``make study`` budget is in Budgets. Fixed.
   * - DR-13. A cell-by-cell pattern on the 16x16 array takes about 2 hours a
       run, past CI's 60 minutes.
     - medium
     - A row per cycle, the full array at tt and a 16x4 array at the other
       corners.
     - ``benches/array.sp`` (64 cycles, a row a cycle) on the schematic at
       tt took 321 s on one core and ``benches/trimmed.sp``
       59 s, through ``thoram/ngspice.py`` under ``taskset``
       on 2026-12-25, with other runs on other cores. The whole ``signoff
       run signoff/array.toml`` took 1137 s on 2 cores with cycles of 4.5
       ns and a 50 ps print step, and 1238 s in a CI run, over its 20
       minutes. The cycle was shortened to 4.2 ns (300 ps less precharge
       at its end) and the print step lengthened to 100 ps, the pattern
       kept: 919 s on 2 cores, SIGNOFF PASS (Budgets). Fixed.
   * - A-1. In the first array deck the rails' nodes were named v1 to v4,
       like the corner parameters. In the 16x16 instance line ngspice took
       the later ``v4`` nodes for the parameter and tied the selects of
       columns 7 to 15 to a floating node ``{v4}`` at 1.71 V, so their
       other selectors were half on, the operating point needed transient
       stepping and the run still ended with every read right.
     - high
     - The array decks name the rails' nodes level1 to level4; the switch
       bench's deck was expanded with ``listing expand`` and ties every
       select to its own source.
     - The expanded 16x16 deck (``listing expand``) before and after; the
       fixed deck's run has no singular matrix warning.
       ``tests/test_array.py`` holds the committed decks to the generator.
   * - SR-1. A tile of two columns holds only one kind of side edge (BL to BL
       or BLB to BLB), so a shape just inside one side edge passes the cell,
       the column and the tile and still breaks spacing in a wider array.
     - high
     - Held for our cell. Implants and npc now run up to the cell edge,
       where they merge with the mirrored neighbour, the strap contact and
       the p-taps stay half a spacing from the top edge, and the left strip
       has a p-tap of its own.
     - A three by three array checked with Magic's full rules and then by
       ``signoff run signoff/bitcell.toml --only drc,lvs,pex`` showed nsdm
       and psdm spacing of 0.22 µm across both side edges, nsdm and npc
       spacing across the bottom edges and mcon, li1 and tap spacing across
       the top edges. The same run on ``thoram_column16`` found the left
       strip's n-diffusion more than 15 µm from a p-tap (LU.2). Fixed,
       ``thoram_tile3x3`` is among sign-off's cells.
   * - SR-2. One DC sweep per deck leaves each instance in one stored state,
       so the study reads current on one side only, and a write trip taken
       from two instances belongs to no single cell.
     - high
     - Each instance is swept in both stored states on the same netlist
       instance with its mismatch unchanged, and the lower read current and
       the lower trip are kept.
     - ``thoram study population`` runs every deck in both stored states
       on the same instances and keeps the weaker read current, the slower
       time to the split and the lower trip.
       ``tests/test_population.py::test_weaker_state_is_kept_in_both_orders``
       holds both orders. Fixed.
   * - DR-14. The search simulated only the limits file's rows at 27 C, so
       the smallest feasible cell could sit where a row of the config with
       its own ``at`` (sf at -40 C, say) fails, and sign-off then failed.
     - medium
     - Trials run and constrain every binding row that sign-off judges for
       the cell, the config's own rows with their ``at`` included.
     - ``tests/test_trial.py::test_own_row_with_an_at_is_run_and_judged``
       adds a row at sf and -40 C to a copy of the configuration. The plan
       holds the run ``read sf temp=-40``, its deck sets ``.temp -40``, the
       committed cell is run there and is infeasible on that row. Fixed.
   * - DR-15. ``make cell`` was given the 40 minutes of ``thoram size``,
       though it also draws, signs off and writes the datasheet.
     - medium
     - ``thoram size`` with the Monte Carlo of the five smallest within 40
       minutes, ``make cell`` within 70, both on 2 cores.
     - ``taskset -c 2,3 make cell`` on 2026-12-25: 23 min 21 s in all
       (1401 s), against 70 minutes, with the footprint search, the refit,
       the calibration, the views, the crossings, the write pulse, the
       electrical figures, sign-off and the datasheet (Budgets; on
       2026-12-24 the TPE study's ``make cell`` took 32 min 8 s). Fixed.
   * - DR-16. The study's development was held against
       ``column.split_mv``, which sits near the rail at 2 ns, and the energy
       check read to the rail, where the junction charge is about a quarter
       above C(1.8 V) times the swing.
     - medium
     - The nominal time to 100 mV, scaled by capacitance, is held against
       ``column.t_split_ps``. The energy check's wordline pulse ends at the
       sense time.
     - The energy check's wordline pulse is as wide as the sense time (see
       DR-4). ``tests/test_assign.py::test_column_time_to_split_matches_the_scaled_nominal_time``
       scales the nominal instance's 57.32 ps on 28.079 fF by the 16-cell
       and 32-cell capacitances (14.05 / 28.079 fF) to 28.68 ps and finds
       the column bench's ``t_split_ps`` 36.1 ps at tt, 20.6 percent off
       against 5. The scaling also scales the wordline edge, which does not
       scale. A transient of the nominal instance on 14.05 fF gives 38.7 ps
       (+7 percent), and on the bench's 15.84 fF 41.3 ps (+14 percent), so
       the column also reads faster than a lumped bitline. In the extracted
       column run at tt (``signoff sim signoff/bitcell.toml column --corner
       tt``, 2026-12-24) the bitlines sit 71 to 97 mV above VDD when WL15
       is half way up, lifted by the precharge devices as they turn off,
       and the split there is already -4.7 mV (read of a 1) and +25.0 mV
       (read of a 0) in the direction of the read. The lumped bitline of the
       study starts at 1.8 V with no split. Listed miss, open in
       ``signoff/pending`` as ``thoram:split_scaling``.
   * - DR-17. With the wordline driven through an inverter into a 32-cell
       row, the edge takes tens of ps while 100 mV of split takes about
       20 ps, so a time to 100 mV against C x 0.1 V / I fails by 2 to 3
       times.
     - medium
     - The hand check compares the bitline's slope after the wordline passes
       90 % with I / C. The study's development is I (t - t0) / C with one
       edge offset fitted on the nominal instance. C is simulated.
     - ``tests/test_column.py::test_bitline_slope_matches_read_current``
       holds the bitline's slope after WL passes 90 % (split under 600 mV)
       to read_ua / C at tt within 25 percent (7.08 against 7.87 V/ns, 10
       percent low), with the wordline driven through inverters (C-1).
       ``thoram study check`` fits one t0 on the nominal instance (32.33 ps
       of 57.32 ps to 100 mV at tt and 1.8 V) and runs transients of the
       same mismatched instances, read through the column bench's wordline
       driver onto 32 cells' bitline capacitance. One t0 misses by up to 14
       percent, because more than half of the time is the edge and each
       instance turns on at its own point of it. The population therefore
       carries each instance's time to the split from its own DC current
       along the nominal wordline waveform (wordline sweeps in 10 mV steps at
       1.6 V, the levels and 2.0 V), plus one offset at each of these
       supplies fitted on the nominal instance (+2.61 to +3.10 ps), linear
       in VDDC between them. ``make study-check`` on the first 100 instances
       of seed 20261224 (2026-12-24, 56 s on 4 cores): worst -0.83, -0.85,
       -0.81 and -0.81 percent at 1.656, 1.7, 1.8 and 1.944 V, none outside
       5 percent, where one t0 left 23, 26, 31 and 32 outside (worst -14.6
       percent). On the committed cell (2026-12-25, 6 jobs) the worst are
       -0.88, -0.86, -0.82 and -0.81 percent, none outside 5 percent, where
       one t0 left 23, 23, 27 and 31 outside. 1.7 V lies between measured
       supplies. CI runs the check on 5 instances at 1.8 V. Fixed.
   * - DR-18. ``make range``, a short Optuna study and the study chain were
       added to CI with no budget.
     - medium
     - The plan's CI parts: installs, views and the netlist check 3
       minutes; pytest with the short size studies and the 500-instance
       study chain 15; ``make range`` 2; the bit cell's sign-off 10; the
       column switch's 5 and the array's 20, 55 minutes in all on 2 cores.
     - Each part measured on the last clean-clone CI run (Budgets). The
       chain in pytest is the CI population and its assignment
       (``test_ci_population_equals_the_committed_one``), the energy check
       on the extracted column at its sense time (``tests/test_energy.py``)
       and the transient check on 5 instances at 1.8 V. Fixed for the
       parts built; the column switch's and the array's sign-off are not
       built (``colswitch:*``, ``array:*``).
   * - DR-19. With a guard band for extraction alone, the search stops at
       near-minimum cells: PD 0.42/0.15, PG 0.42/0.15, PU 0.42/0.20
       (8.707 um2) holds every nominal row, but its least read sample at sf
       over 40 is 13.3 mV, and every finalist fails its samples.
     - high
     - The 1.8 V read and write bands keep a mismatch part, the picked
       cell's own from its finalist samples, and ``thoram size`` repeats
       the search until band and pick agree (sizing note, Guard bands). The
       rows at 1.656 and 1.944 V and hold keep extraction alone; the
       datasheet gives the spread there. Past a failing finalist the search
       goes on in footprint order.
     - The cell run on 2026-12-25 (sizing note, Guard bands): 10 of 80 read
       samples fail, least 13.27 mV at sf; own bands 180.0 and 162.4 mV,
       with which it misses read_snm by 99.15 mV
       (``tests/test_size.py::test_near_minimum_cell_fails_the_read_with_its_own_band``).
       ``tests/test_search.py::test_five_finalists_fail_their_samples_before_a_sixth_holds``;
       the iteration's cases S-10 to S-12. ``make cell`` on 2026-12-25
       picked PD 0.49/0.15, PG 0.42/0.175, PU 0.42/0.175 (9.213 um2) in
       its second round with its own bands (read 139.6, write 107.4 mV),
       which ``thoram bands`` on the committed cell gave again; SIGNOFF
       PASS. Two later runs of ``make cell`` on clean clones on 2 cores
       agreed in round 1 and picked the same cell with SIGNOFF PASS, the
       last in 64 min 55 s with its search in 35 min 20 s (Budgets).
       Fixed.
   * - DR-20. A minimum selector (W 0.42, L 0.15 um) leaks 7.67 nA from V4
       at fs and 125 C against the 200 pA of ``rail_leakage``, and L 0.35 um
       alone settles in 12.8 ns at sf, over the 10 ns of ``settle``.
     - medium
     - W and L of the selectors are sized together, W 0.84 and L 0.35 um in
       ``design/thoram_colswitch.toml``. On the extracted column of 32
       cells the sign-off run of 2026-12-25 gives a settle time of 6.61 ns
       at ss and 6.55 ns at sf, and a rail leakage of at most 1.81 pA at
       27 C.
     - ``signoff run signoff/colswitch.toml`` (SIGNOFF PASS, 2026-12-25);
       ``make switch-crossings`` on 2026-12-25 (``doc/switch_crossings.csv``),
       outside CI: no row breaks at ss and sf at -40 C or ff and fs at
       125 C; settle 6.44 ns at ss and sf at -40 C, rail leakage 45.4 pA
       at fs and 125 C. Of that, 5.1 pA is the channel current of the V4
       selector and about 40 pA junction current into the n-well, found by
       a copy of the fs 125 C deck with the selectors' bodies on a source
       of their own. The extracted netlist has no n-well to substrate
       diode, so that part is missing from the figure (listed).
   * - DR-21. The settle estimate of the plan took 50 fF and 8 kOhm (1.6
       ns), while every cell's stored 1 follows VDDC, so the load is about
       149 fF, and a check built on the extracted capacitors (66 fF) would
       miss by 3x.
     - medium
     - The hand check takes C from the charge that the bench draws from
       the four rails over the step (40.7 fC over 288 mV, 141.3 fF at tt)
       and R from an operating point of the selected selector at its own
       bias with its body at V4 (7.68 kOhm for V4, 10.75 kOhm for V1).
       R C ln(288 / 5) gives 4.40 and 6.15 ns against the bench's 4.64 and
       5.95 ns; ``make switch-check`` fails past a factor of 1.25. The
       datasheet gives both and the margin at ss and sf.
     - ``make switch-check`` on the sign-off run of 2026-12-25
       (``doc/switch_settle.toml``);
       ``tests/test_switchcheck.py`` simulates the on resistance again and
       holds the committed record to the factor, with a doubled estimate
       failing.
   * - DR-22. A plain operating point of the switch bench can settle with
       all 32 cells undecided (Q = QB = 0.635 V at tt), pulling VDDC 238 mV
       under V1, so a correct switch fails ``level_error``.
     - medium
     - ``benches/switch.sp`` sets both storage nodes of every cell with
       ``.nodeset``, and its post script stops with an error naming the
       cell when any cell does not hold its value at any of the four
       selections or at the end of the transient.
     - ``tests/test_switchbench.py``, an operating point with one cell and
       one with all 32 undecided, both failing by name.
   * - DR-23. The CI parts as first budgeted (``make range`` 10, the short
       study 5, the CI study 8, the bit cell's sign-off 20, the switch 5 and
       the array 25 minutes) summed to 73 minutes against 55 for CI and the
       hard 60, before the rest of pytest.
     - medium
     - The parts are budgeted as in DR-18 (installs 3, pytest with its
       studies 15, ``make range`` 2, the bit cell's sign-off 10, the switch
       5 and the array 20 minutes), and the Budgets table holds each part
       of the last clean-clone CI run against them.
     - The CI run of Budgets (1947 s in all), timed part by part from its
       files: installs about 25 s, pytest 804 s, ``make range`` about 57
       s, the bit cell's sign-off 216 s, the switch's 30 s, the arrays' 767
       s. Fixed. Pytest took 928 to 1029 s in three clean-clone CI runs
       earlier the same day, over its 15 minutes.
   * - G-1. A gate length that is an odd multiple of 5 nm was drawn 5 nm
       off the length in the sizes file, because a gate centred on the grid
       has its edges 2.5 nm off it (draws 0, 2, 3 and 5 of seed 20261224).
     - high
     - The generator works in whole nm. A gate of odd length sits 2.5 nm low
       inside a row one grid longer, and the right half is the left half
       turned about a point on the grid, so both halves keep the drawn W
       and L of the sizes file.
     - ``tests/test_layout.py::test_range_case_draws_its_sizes`` measures
       every gate of every case in ``tests/cases/sizes/`` on the GDS (it
       fails for draws 0, 2, 3 and 5 with the old generator). ``make range``
       runs LVS on every case. Fixed.
   * - G-2. Spacing rules were met only at the sizes tried: licon.2, ct.4
       and poly.6 (draw 2), difftap.3, diff/tap.3, licon.11, psd.5a and
       psd.5b (draw 3). Each coordinate was rounded on its own, so the
       turned half missed the left half by 5 nm at the butted p-tap, the
       bitline and supply contacts and the pull-up drain.
     - high
     - The same whole-nm plan. The top contacts, the diffusion ends and the
       p-tap are placed as the exact turn of the bottom ones, and the p-tap
       and its contact follow PD2's gate.
     - ``make range`` on the 13 cases of ``tests/cases/sizes/``: 13 clean,
       in CI on every landing. Fixed.
   * - G-3. A long pull-up gate grows up towards the wordline poly pad of
       its own half, and with PD and PG of equal width the two stand 0.05 µm
       apart side by side (poly.2 at long PG and PU L), found when every
       corner of the size range was run.
     - high
     - Where the pad and the pull-up gate are closer than a poly spacing
       side by side, the gate rows move apart until the wordline row clears
       the pull-up gate from above.
     - Cases ``narrow_long``, ``long_pass_gate`` and ``wide_pass_gate`` in
       ``tests/cases/sizes/``. ``thoram range --corners`` gave 64 clean of 64
       on 2026-12-24. Fixed.
   * - G-4. The planted faults lay outside the size range (PD L 0.5 µm, PG W
       1.0 µm), so with the range enforced their builds stop and catch
       nothing.
     - medium
     - ``widened_pass_gate`` widens PG to 0.8 µm and is caught by
       ``read_snm_levels``. ``shrunk_pull_down`` takes the weakest pull-down
       of the range (0.42/0.3 µm, cell ratio 0.50). Under the printed bound
       of 0.394 that was not enough and PG had to be widened as well, but
       the calibrated least CR of 0.952 (B-1) catches the pull-down alone.
     - Both faults caught in ``signoff run signoff/bitcell.toml`` on
       2026-12-24 (SIGNOFF PASS). Fixed.

   * - B-1. The least CR of inequality (2) was lenient: 0.394 (sf, VDDC
       1.656 V), and a cell at that ratio has no stable 0 in the read
       bench, so the bound admitted a cell that fails ``read_snm`` by more
       than its whole limit.
     - high
     - The read target is calibrated once against the read bench
       (``thoram calibrate``): the "0" node may rise to 0.657 of the
       pull-down's Vt, and the pass gate takes its own Vt. The least CR is
       now 0.952 at sf, VDDC 1.656 V.
     - ``tests/test_bounds.py::test_least_cell_ratio_reads_inside_its_window``
       (the cell at the bound reads 119.90 mV, window 90 to 150 mV) and
       ``test_half_least_cell_ratio_fails_the_read`` (45.56 mV), from
       ``thoram calibrate`` on 2026-12-24. Fixed.
   * - B-2. The greatest PR of inequality (3) was conservative: 0.704 (fs,
       VDDC 1.944 V), while a cell at twice that still wrote with a trip of
       462 mV, so the bound could not catch a factor of 2.
     - medium
     - The pull-up's gate in (3) sits at a calibrated 0.528 Vm, because the
       other node has risen by the time Q reaches Vm. The greatest PR is
       now 1.757 at fs, VDDC 1.944 V.
     - ``test_greatest_pullup_ratio_writes_inside_its_window`` (299.64 mV,
       window 225 to 375 mV) and ``test_twice_greatest_pullup_ratio_is_caught``
       (0 mV, the cell never flips), which was a listed miss and passes
       now. Fixed.
   * - B-3. The linear fit missed the simulated current by up to 17.9
       percent, over the 10 percent the sizing note allowed.
     - medium
     - Each role's linear fit is narrowed to the bias its bound uses (the
       pull-down at Vgs = VDDC and Vds 0.42 to 0.58 V, the pass gate at
       Vgs 1.5 V and Vds 0.35 to 0.65 V), the range is written into the fit
       table, and a target outside it is an error. The largest linear error
       is now 9.3 percent, under a tolerance of 10.
     - ``tests/test_fit.py::test_fitted_currents_match_an_operating_point``
       holds the tt fits within 10 percent of an ngspice operating point at
       three biases of the bounds;
       ``test_linear_fit_counts_only_its_own_range``. Fixed.
   * - M-1. A ``wrdata`` file missing its last rows, cut on a row boundary,
       was accepted.
     - medium
     - Each butterfly sweep must reach the other curve's top, and the write
       sweep 0 V, within half a step.
     - ``tests/test_measure.py`` and ``tests/test_trip.py`` with files one
       and two rows short, both orders, and sweep ends 0.4 and 0.6 of a
       step short. Fixed.
   * - M-2. A symmetric butterfly with no stable state (both lobes gone)
       printed an SNM of 0.
     - high
     - A missing lobe is measured outwards from the crossing in the middle,
       so a monostable cell prints a negative margin.
     - ``tests/test_measure.py`` on a synthetic monostable pair worked out
       in its comments (-1/6 V per lobe) and an off-diagonal pair in both
       orders. Fixed.
   * - M-3. ``thoram check`` read neither ``nf`` nor the bulk connection.
     - medium
     - W is the total width and W/nf must be a legal finger (at least
       0.42 by 0.15 um), as the kit's models pick their bin by W/nf. An
       nfet bulk off VSS or a pfet bulk off VDDC is an error naming the
       device.
     - ``tests/test_check.py`` with ``check_pass_gate_bulk.spice``,
       ``check_pull_up_bulk.spice``, ``check_split_pull_down.spice`` and two
       ngspice decks that pin the kit's ``nf`` behaviour down. Partly
       fixed: a legal split into fingers is about 6 to 13 percent weaker
       than one finger of the same W, which the check does not see.
   * - X-1. The corners counted as closed without the temperature crossings
       of the skewed corners.
     - high
     - ``make crossings`` runs the read, write, hold and leakage benches on
       the extracted cell at ss, sf and fs at -40 C and ff, sf and fs at
       125 C, at every VDDC level of each bench, and the datasheet prints
       the table from ``doc/crossings.csv``.
     - ``make crossings`` on 2026-12-24: no binding row broken, least
       margin 68.99 mV (read SNM, sf, 125 C, VDDC 1.656 V). Leakage at
       125 C reaches 839.47 pA at fs, over the 100 pA stretch limit, which
       gates nothing. ``tests/test_crossings.py`` on recorded outputs.
       Fixed.

   * - V-1. The Verilog model wrote when both bitlines were high (a read)
       and when BLB alone was driven with BL floating, kept its value with
       BL at X, wrote on a 1 ps wordline glitch, and declared VDDC and VSS
       as inputs.
     - high
     - With WL high the model writes only on opposite bitline levels, reads
       with both high, and goes to X for every other combination and for a
       write shorter than ``LEAST_PULSE``. That parameter is the least
       write pulse of the extracted cell, the worst over the corners and
       VDDC levels at 27 C (see V-4), given in the datasheet. VDDC and
       VSS are ``inout`` under ``USE_POWER_PINS``.
     - ``tests/test_verilog.py`` runs every bitline combination, both edge
       orders, the pulse one ps under and over ``LEAST_PULSE`` and the
       column pattern, with and without ``USE_POWER_PINS``.
       ``tests/test_pulse.py`` holds the least pulse against the write time
       of a 500 ps write within a ratio of 0.8 to 1.4. The
       model needs ``$countdrivers``, which Verilator lacks. Fixed.
   * - V-2. The LEF had ``CLASS BLOCK`` with no ``SYMMETRY`` and no
       ``SITE``, though the cell is only placed mirrored, and obstructions
       on li1 only, so a router could cross met1 inside the cell.
     - medium
     - ``make lef`` adds ``SYMMETRY X Y``, the cell's own site
       ``thoram_bitcell_site`` and obstructions on li1 and met1 everywhere
       but the pins and one spacing around them (Magic writes the pins, a
       short step writes the site and the obstructions). The class stays
       BLOCK, because the cell has no rails across its width.
     - ``tests/test_lef.py``: every drawn li1 and met1 shape under a PIN or
       OBS, the site and symmetry, and uncovered, garbled and cut-off LEFs
       that must fail. Sign-off's ``lef`` and ``rebuilt`` checks pass, but
       its ``lef`` check judges a site only for row cells and passes met1
       with or without its obstruction, so those two are held by the test
       alone. met2 between the straps has no obstruction. Fixed.
   * - V-3. The datasheet gave the least read SNM of 40 samples only, with
       no write trip over the samples and no mean or sigma, and the
       schematic's least sample (155.67 mV) stood unexplained against the
       extracted one (210.05 mV).
     - medium
     - Own stretch rows ``write_trip_mc`` (tt, fs), ``read_snm_3sigma`` (tt,
       sf) and ``write_trip_3sigma`` (tt, fs) join the locked
       ``read_snm_mc``. The datasheet reads the configuration's rows and
       gives mean, sigma, least sample and mean less three sigma. The gap is
       the order in which the two netlists list their devices, which
       decides which device gets which draw of a seed.
     - ``signoff run signoff/bitcell.toml`` prints the new rows (least
       write trip 517.6 mV at fs, read SNM mean less 3 sigma 201.56 mV at
       sf, write trip 474.54 mV at fs, all met). ``tests/test_datasheet.py``
       holds the spread against numpy, a statistic just under its limit,
       both orders of a statistic pair and garbled places. The cause and
       the 40 and 200 sample figures are in the sizing note. Fixed.
   * - V-4. ``LEAST_PULSE`` (55 ps, ss, VDDC 1.8 V) was under the 61 ps
       needed at ss and fs with VDDC 1.944 V.
     - medium
     - ``make write-pulse`` bisects every corner and level; the model takes
       the worst.
     - ``make write-pulse``, 2026-12-25;
       ``test_model_least_pulse_writes_at_the_highest_level``. Fixed.
   * - V-5. The datasheet named the write pulse's periphery only as the
       column bench's, so a user with a weaker write driver would take too
       short a pulse.
     - low
     - The Write pulse section gives the driver and precharge sizes.
     - ``test_write_pulse_section_gives_the_worst_condition_and_its_source``.
       Fixed.

   * - C-1. The wordlines and the precharge of the column bench were ideal
       ramps straight onto the cells.
     - high
     - Each wordline is driven through two inverters of kit devices (1/2
       then 4/8 um) into its cell and a load of the 31 other cells of a
       32-cell row (31 x 2.285 fF, measured on the extracted cell), and the
       precharge through two inverters into the precharge gates of 32
       columns. Only logic stimuli drive the inverter inputs.
     - ``tests/test_column.py``: no source drives a wordline, the precharge
       or a bitline, every wordline has its driver and row load, and the
       wordline capacitance is re-measured within 5 percent of the bench's
       constant. Wordline edge at tt 116 ps rising (10 to 90 %). Fixed,
       but the write-driver gates and sense enable are still PWL sources
       on transistor gates.
   * - C-2. The floating bitline rose to about 2.0 V after the precharge
       turned off and the other dipped to -0.146 V.
     - medium
     - All three couplings are real and stay: the precharge pfets and
       equaliser as precharge_n rises (+68 and +80 mV on the extracted BL
       and BLB at tt), the wordline (+18 and +26 mV) and the write driver's
       gate falling (-63 and -71 mV). The 2.0 V was the schematic column,
       whose bitline has 4.2 fF against 16.0 fF extracted. The figures are
       in the sizing note.
     - Scratch runs of the extracted and schematic columns with ideal and
       driven edges and five precharge edge rates (sizing note, Column
       bench). Explained, no change needed.
   * - C-3. The split row read 1,885 mV because the bitline is empty about
       0.3 ns after the wordline rises, so the bench said nothing about
       read timing, and the hand check was a listed miss.
     - high
     - The bench prints ``column.t_split_ps`` (WL 50 % to 100 mV of split,
       the slower read) and ``column.read_ua`` (the far cell's DC read
       current, the lesser value) at every corner. The split row stays as
       the specification gives it.
     - ``signoff run signoff/bitcell.toml``: t_split_ps 21.6 to 43.3 ps,
       read_ua 99.10 to 154.79 uA over the corners at 1.8 V.
       ``test_bitline_slope_matches_read_current`` (DR-17) replaces the
       listed miss, which left ``tests/misses.txt``;
       ``test_read_current_matches_pass_gate_and_pull_down`` holds read_ua
       to the pass gate and pull-down in series within 10 percent. Fixed.
   * - C-4. The schematic netlist had no junction areas (AS, AD, PS, PD),
       so a schematic-against-extracted comparison mixed wiring with
       junctions.
     - medium
     - ``thoram netlist`` takes each device's junctions from the drawn
       diffusion (``thoram.layout.junctions``), a shared piece split equally
       and the butted p-tap in PD2's source, as Magic does. Cells outside
       the size range, simulated only by the calibration, carry none.
     - ``tests/test_junctions.py`` holds every device against Magic's
       extraction within 1 percent for four cases of the size range (the
       committed cell exactly, the largest gap 0.017 percent on
       ``draw0``). ``make check-views``, LVS and ``make range`` pass.
       Schematic leakage now equals the extracted figure (14.106 pA at
       fs). Fixed.
   * - C-5. The datasheet gave no bitline or wordline capacitance per cell
       and no data-retention voltage.
     - medium
     - ``make electrical`` measures, per corner, the bitline capacitance per
       cell and the column's own fringe (charge over voltage on the
       extracted column and cell, every wordline low), the wordline
       capacitance per cell and the least VDDC at which the hold SNM stays
       above zero, into ``doc/electrical.csv``, from which the datasheet
       writes its section.
     - ``tests/test_electrical.py``: the bitline capacitance against the
       kit's junction and overlap values plus the extracted wire (0.8756
       against 0.8746 fF at tt), the retention voltage against the hold
       bench 3 mV either side (217 mV at fs), unequal corners in both
       orders, garbled and missing files. Fixed.
   * - C-6. In the extracted column at tt the bitlines start a read 71 to
       97 mV above VDD, lifted by the precharge and equaliser devices as
       they turn off, with up to 25 mV of split between them before the
       wordline is half way up. The read SNM and read current benches hold
       the bitlines at VDD, and the study's bitline starts at 1.8 V.
     - medium
     - None yet. The column bench, which reads through the real precharge,
       holds every pattern read and the split at every corner and level,
       so the cell reads correctly with it. What the lift does to the read
       margin and to the study's development is not measured.
     - ``signoff sim signoff/bitcell.toml column --corner tt`` on
       2026-12-24, the bitlines read at WL15's 50 % point of both split
       reads (DR-16). Open, named with ``thoram:split_scaling``.
   * - S-1. A model extract that kept every parameter of the kit's corner
       section ran a read deck about twice as slow as one with the
       parameters the two devices use, because ``ngbehavior=hsa`` makes
       every parameter cost time in each run.
     - low
     - The extract keeps the option cards and the parameter cards that the
       two devices use, directly or through other parameters (75 of about
       1,560).
     - ``tests/test_models.py`` holds the figures of four benches equal to
       the whole section's at three sizes in different model bins, and a
       made-up set of cards for the closure. Fixed.
   * - S-2. The smallest cell of the range (all devices 0.42/0.15, 8.536
       um2) meets every binding row on the schematic with no guard band,
       but leaks 385 pA at fs against the 100 pA of the stretch row, which
       a trial records and does not hold.
     - medium
     - The binding rows are held with guard bands from extraction and
       mismatch (S-4), and ``make cell`` holds the leakage row with
       ``--hold leakage``, because a first study without it picked a
       pull-up that leaks 275 pA at fs. A stretch row still gates nothing
       in sign-off.
     - ``thoram trial --sizes tests/cases/size/small_fails.toml`` on
       2026-12-24 (sizing note, The search over the corners). In the study
       of ``make cell`` of 2026-12-24 the held leakage failed one trial and
       that pick leaked 22.6 pA at fs on the schematic; in the footprint
       search of 2026-12-25 it left 2 footprints, and the committed cell
       leaks 81.392 pA at fs after extraction (sign-off's stretch row).
       ``tests/test_trial.py::test_stretch_row_can_be_held`` holds
       the option. Fixed.
   * - S-3. With more than one job, the sampler's draws depend on the order
       in which trials finish, so a study on 2 cores is not repeated trial
       by trial from its seed.
     - low
     - The footprint search, now the default, hands its checks to the
       study as enqueued trials, four footprints' checks at a time, a
       number fixed in the code and not taken from ``--jobs``, and reads
       each batch back in its own order once every trial of it has
       finished, so the same trials are made with any number of jobs. The
       TPE study (``--sampler tpe``) keeps the fault.
     - ``tests/test_search.py::test_same_pick_with_one_and_two_jobs`` (the
       same trials and pick with one and two jobs) and
       ``test_resumed_study_picks_what_an_uninterrupted_one_picks``, on a
       made-up cell; ``tests/test_size.py::test_short_footprint_search_leaves_the_smaller_footprints_and_resumes``
       on the real cell. The default run on 2 cores and the first step of
       ``make cell`` made the same 608 trials and the same pick (S-6).
       Fixed for the default search.

   * - S-4. Trials run the schematic at the nominal corners, so a cell
       sized to the bare limits fails after extraction or under mismatch,
       and a guard band that is only guessed is either too thin or wastes area.
     - high
     - Every binding row is raised by a band derived from runs of the
       first-pass cell: the loss from schematic to extracted at the same
       corner and condition, plus the distance from the nominal extracted
       figure to the mean less three sigma of 40 samples at tt, sf and fs
       at the row's own condition, rounded up to 0.1. The five smallest
       feasible trials are then sampled and every sample is held to the
       bare limit, because the spread grows as the devices shrink.
     - ``thoram bands`` on 2026-12-24 wrote ``design/guard_bands.toml``
       (read_snm 87.7, read_snm_levels 90.9, write_trip 133.1,
       write_trip_levels 161.4, hold_snm 67.1 mV, extraction parts zero;
       sizing note, Guard bands). ``tests/test_bands.py`` holds the sum,
       the rounding, the mean less three sigma against a hand calculation
       of four samples, unequal corners in both orders, and missing and
       garbled run folders. ``tests/test_size.py`` holds the pick: a
       candidate with one failing read or write sample is passed over in
       either order, and the committed cell is the smallest finalist whose
       every sample holds. The extraction parts are zero because the DC
       benches see no wire resistance. Fixed for the first-pass cell; that
       the picked cell's own bands are wider is S-5.

   * - S-5. The bands come from the first-pass cell, but a smaller cell
       has a wider spread, so the picked cell can hold its rows with bands
       that do not cover its own mismatch.
     - high
     - None yet. The finalists' Monte Carlo holds the specification's
       mismatch rows at 1.8 V, which the picked cell meets, but the read
       at the lowest level is not sampled there. The bands must be taken
       per row and condition on the picked cell and the study run again
       until band and pick agree.
     - ``thoram bands`` on the picked cell, outside the repository, on
       2026-12-24: read bands of 128.1 and 129.4 mV against 87.7 and
       90.9 mV, and at sf and VDDC 1.656 V a least of 40 extracted read
       samples of 84.4 mV, mean less three sigma 91.5 mV. A study of 2000
       trials with the picked cell's bands, on a copy, found its best at
       10.313 um2. A trial check of each finalist's own 40-sample spread
       failed both the picked and the first-pass cell on the schematic at
       that place, while the first-pass cell's extracted samples held, so
       40 samples can't settle it (sizing note, The picked cell's own
       bands). Open, ``thoram:bands``.

   * - S-6. The TPE study of 2000 trials picked 9.483 um2, while a cell
       0.02 um2 smaller (PD 0.55/0.15, PG 0.42/0.175, PU 0.42/0.21) holds
       every row with the committed bands and was never drawn.
     - high
     - ``thoram size`` visits footprints in rising order by default and
       leaves one only when every strongest member for a row fails it, or
       when no point of a line from its read member to its write member
       holds every row (sizing note, The footprint search). Four footprints
       are open at once so that both cores have work.
     - ``tests/test_search.py`` on a made-up cell:
       ``test_least_feasible_footprint_past_infeasible_smaller_ones``,
       ``test_two_feasible_members_of_one_footprint_in_both_orders``,
       ``test_footprint_where_each_row_alone_holds_but_no_point_holds_both``,
       ``test_five_finalists_fail_their_samples_before_a_sixth_holds``,
       ``test_trial_whose_simulation_fails_fails_its_rows_and_the_search_goes_on``,
       ``test_footprint_of_the_pick_does_not_depend_on_how_many_footprints_are_open``
       and ``test_record_names_the_trial_and_row_that_left_each_footprint``;
       on the generator's footprints of a small box,
       ``test_footprints_rise_and_hold_every_point_of_the_box_once``,
       ``test_strongest_members_are_the_front_of_the_footprint`` and
       ``test_line_runs_from_read_member_to_write_member_weakening_the_read``.
       ``thoram size --hold leakage --start design/thoram_bitcell.toml
       --pick ...`` on 2 cores on 2026-12-25 (16 min 21 s, and 14 min 49 s
       as the first step of ``make cell``) made 608 trials, left 376
       footprints and picked PD 0.515/0.15, PG 0.42/0.175, PU 0.42/0.175,
       9.317 um2, whose 200 schematic samples held (least read 136.93 mV
       at sf, least write 498.64 mV at fs). Every footprint under it is
       left in ``doc/size_footprints.csv`` with its trial and row
       (``test_record_leaves_every_footprint_under_the_pick``), and the
       listed miss ``test_no_known_cell_smaller_than_the_pick_holds_every_row``
       passes. Fixed.

   * - S-7. A finalist that failed its mismatch samples was passed over only
       for another of the five smallest, so the study could end with no cell
       while a feasible one was left.
     - medium
     - Each feasible candidate of the footprint search is sampled in turn,
       and past one that fails the search goes on in footprint order.
     - ``tests/test_search.py::test_five_finalists_fail_their_samples_before_a_sixth_holds``
       and ``test_search_ends_with_no_cell_only_when_none_is_feasible``.
       Fixed.

   * - S-8. For the cell of the footprint search (PU 0.42/0.175), ``thoram
       calibrate`` found no read target that put the cell at the bound
       inside the 90 to 150 mV window: the pull-down's linear fit ended at
       Vds 0.58 V, which capped the target at 0.671, where the cell at the
       bound read 153.14 mV, so ``make cell`` stopped.
     - medium
     - The pull-down's linear fit runs over Vds 0.45 to 0.62 V, still
       inside the 10 percent tolerance (9.1 to 9.4 percent on the picked
       cell). The target then reaches 0.718, and 0.714 gives 147.51 mV at
       sf and VDDC 1.656 V.
     - ``make cell`` on 2026-12-25 (``design/bound_targets.toml``);
       ``tests/test_bounds.py::test_least_cell_ratio_reads_inside_its_window``
       and ``test_half_least_cell_ratio_fails_the_read`` on the new
       targets; ``tests/test_fit.py::test_linear_fit_counts_only_its_own_range``
       on the new range. Fixed. The window's top is 2.5 mV away, so a
       later cell may need the range moved again.

   * - S-9. A trial left running by another host was marked stale,
       because the check of a running trial looked only at this host's
       processes.
     - medium
     - Each running trial writes Optuna's heartbeat to the study's
       database from a thread of its run every 5 s, and a run fails only
       a trial whose heartbeat has stopped for 30 s (six lost beats).
       Optuna's retry callback queues it
       again with its sizes and attributes. No host or process is
       checked. ``--storage URL`` puts the study on a database
       that several machines share (sizing note, The search over the
       corners).
     - ``tests/test_size.py::test_trial_of_a_killed_run_is_retried_once_and_live_trials_are_left_alone``:
       two runs on one SQLite URL, the first killed in a trial and a
       third joining while the second's trials run. The killed trial is
       failed and run again once with its sizes, and no trial of a live
       run is failed. ``test_short_study_prunes_rejects_and_resumes``
       resumes right after the kill and runs the retry once the heartbeat
       has gone stale. Both run on one machine. Fixed.

   * - S-10. A band that grows between rounds: the committed bands came
       from one cell and the pick spreads wider, so the pick holds a band
       that is not its own.
     - high
     - ``thoram size`` takes the pick's own 1.8 V read and write bands from
       its finalist samples and searches again with them until they equal
       the bands it was searched with (``thoram.bands.iterate``); the next
       round's pick moves up.
     - ``tests/test_bands.py::test_band_that_grows_moves_the_pick_up_until_they_agree``
       on a made-up model of sizes, margins and own bands. Fixed.

   * - S-11. A band that shrinks between rounds: bands taken from a larger
       cell hold a smaller cell back that would hold its own band.
     - medium
     - The same iteration searches again with the smaller own band, and the
       pick moves down until band and pick agree.
     - ``tests/test_bands.py::test_band_that_shrinks_moves_the_pick_down_until_they_agree``.
       Fixed.

   * - S-12. Picks that never settle between two cells, each searched with
       the other's band, would run for ever or end on a pick that does not
       hold its own band.
     - medium
     - The rounds are counted (``--rounds``, 4 by default), never timed.
       Past the last the command stops with a ``thoram:`` error that names,
       for each row that differs, the band searched with and the pick's
       own, and writes no pick.
     - ``tests/test_bands.py::test_round_limit_names_the_band_searched_with_and_the_picks_own``
       and ``test_rounds_end_without_a_pick_and_zero_rounds_stop``;
       ``tests/test_size.py::test_zero_rounds_stop``. Fixed.

   * - S-13. The datasheet could show a spread at the supply levels from
       another cell's band file, or none at all.
     - medium
     - The datasheet reads the ``[[spread]]`` tables of the band file and
       stops unless the file names the datasheet's own sizes; a file
       without them, with a garbled entry or missing stops it too.
     - ``tests/test_datasheet.py::test_spread_at_the_levels_is_shown_with_its_run``,
       ``test_band_file_of_another_cell_or_garbled_stops`` and
       ``test_missing_band_file_stops``. Fixed.

   * - S-14. For the cell of the band iteration (PD 0.49/0.15), ``thoram
       calibrate`` stopped ``make cell``: the write bound at fs and VDDC
       1.944 V put Vds = 0.652 V on the pass gate, past the 0.65 V at which
       its linear fit and the sweep ended.
     - medium
     - The sweep runs to 0.70 V and the pass gate's linear fit over 0.35
       to 0.70 V, inside the 10 percent tolerance (3.8 to 7.5 percent on
       the picked cell).
     - ``make cell`` on 2026-12-25 (``design/device_fits.toml``,
       ``design/bound_targets.toml``); ``tests/test_fit.py``. Fixed. The
       pull-down's fit (S-8) and this one each end a few mV past what the
       committed cell needs, so a later cell may need a range moved again.

   * - P-1. With ``ngbehavior=hsa``, which the benches run with, the time of
       a DC point grows with the square of the cells in a deck: 39 s
       against 3.4 s without it for a 101-point sweep of 200 cells.
     - high
     - The population's runs leave hsa off. A nominal instance gives the
       benches' figures without it.
     - ``tests/test_population.py::test_nominal_instance_matches_the_benches``:
       with the mismatch off, read SNM 347.559 mV at tt and 1.8 V against
       the read bench's 347.55, within 0.1 mV at every run. Fixed.
   * - P-2. Every instance of a kit subcircuit carries its own copy of the
       subcircuit's 48 bin models, so a deck of 500 cells took 3 GB and
       hundreds of thousands of models.
     - medium
     - The population's models keep only the bins that the cell's sizes
       fall in (2 of 96), and a size that no bin holds stops the command.
     - ``test_kept_bins_give_the_figures_of_the_whole_extract`` holds every
       figure of one instance equal with and without the other bins;
       ``test_size_that_no_bin_holds_stops``. Fixed.
   * - P-3. In a DC write sweep of several cells, the point where one cell
       flips can start gmin stepping, which throws the cells near their
       own trip into either state at once: three of five cells gave
       812.53 mV at the same point.
     - high
     - The write is a transient ramp of the bitline at 1 mV a ns, each cell
       flipping on its own, measured with the write bench's code. A run
       whose log shows gmin or source stepping is refused.
     - ``test_nominal_instance_matches_the_benches`` holds the ramped trip
       within 2 mV under the write bench's DC trip (707.705 against
       709.61 mV at tt and 1.8 V); ``test_run_that_needed_gmin_stepping_stops``.
       Fixed, the ramp's lag of about 2 mV kept.
   * - P-4. Forced butterfly sweeps through voltage-controlled switches
       jumped at one point in 2 of 100 decks, every cell of the deck at
       once, and the butterfly check refused them.
     - medium
     - The nodes are forced as the read bench forces them, through
       resistors that alter sets to 1 mOhm or 1 TOhm.
     - The 500-instance population of the CI study runs without a
       refusal (Budgets). Fixed.
   * - P-5. ngspice drops a ``write`` whose line is too long without an
       error, so a deck of 500 cells lost its read-current file.
     - medium
     - Vectors go out in files of 200 at most, read back side by side with
       their sweeps compared.
     - Every run of the CI study reads all its files; a missing part stops
       the reader. Fixed.
   * - P-7. The check decks loaded more model bins than the population's
       decks, and every bin's expressions draw from the seed whether a
       device uses it or not, so the same seed gave other instances (the
       reference currents differed by up to 7 percent).
     - high
     - The population and its check load the same models, the bins of the
       cell and of the column's wordline driver, and the check refuses a
       deck whose reference figures differ from the population's by more
       than 0.1 percent.
     - ``tests/test_population.py::test_check_deck_draws_the_population_instances``.
       Fixed.
   * - P-6. A deck of many cells is slow, because every cell flips at its
       own time and each flip holds the whole deck's timestep down. One
       core took 1.1 s an instance with 5 a deck, 1.29 s with 10, 1.48 s
       with 20 and over 2.6 s with 100.
     - medium
     - A deck holds 5 instances by default (``--per-deck``), not the plan's
       500. Deck k still takes the seed base + k for both its runs.
     - The timings above, ``thoram study population --instances N
       --per-deck N --jobs 1`` on one pinned core, 2026-12-24. The
       10,000-instance budget is in Budgets.

   * - P-8. The wordline sweeps and the margins at the grid's low end made a
       deck of 5 instances about half again as slow (q0 run 5.7 s against
       2.2 s), which put ``make study`` past its 2 hours on 2 cores.
     - medium
     - The write ramp falls fast to 1.2 V in 10 ns and then at 1 mV a ns,
       and a trip read within 50 mV of the fast part is refused. The
       margins are taken at 1.6 V and the levels and not at 2.0 V, because
       the sense time lets every instance develop by 1.944 V, so no
       assignment goes above it, and a margin past 1.944 V is an error.
     - ``tests/test_population.py::test_trip_near_the_fast_part_of_the_ramp_is_refused``
       (1149.9 mV kept, 1150.1 mV refused),
       ``test_margins_between_measured_supplies_are_the_lesser_and_past_them_an_error``
       and ``test_nominal_instance_matches_the_benches`` (the ramped trip
       within 2 mV under the write bench's). The q0 run of a deck took 0.70
       times as long as before (median of 5 pairs on one pinned core,
       2026-12-24). Fixed.
   * - P-9. The least supply of an instance at the sense time sits at the
       grid's floor of 1.6 V for all but a few instances, because the read
       current rises only about 7.6 percent from 1.656 to 1.944 V.
     - low
     - The histogram of least supplies is drawn on a log scale, and the
       report gives the count at the floor and between each pair of levels.
       The unbounded design's groups at the floor are counted on their own.
     - ``tests/test_population.py::test_least_supply_at_a_fixed_time`` and
       ``test_sense_time_is_the_slowest_instance_at_the_top_level``. Not a
       fault of the population; the study report explains what it does to
       the savings.

Budgets
-------

.. list-table::
   :header-rows: 1
   :widths: 22 16 26 36

   * - What
     - Budget
     - Measured
     - Run
   * - ``signoff run signoff/bitcell.toml``, the bit cell's sign-off part
       of CI
     - 10 minutes on 2 cores
     - 216 s wall, SIGNOFF PASS (354 s in the two clean-clone CI runs
       before it the same day)
     - the CI run below, timed from its files; the three cells, the read,
       hold, write, leakage and column benches at five corners and both
       extra levels, 80 Monte Carlo samples and both faults
   * - CI as a whole
     - 55 minutes on 2 cores
     - 1947 s wall (32 min 27 s): 1298 tests passed and one listed miss,
       ``make range`` 13 clean of 13, SIGNOFF PASS of the bit cell, the
       switch and the arrays, and the datasheet check. The clean-clone CI
       runs before it the same day took 2437 and 2553 s
     - ``CI=true taskset -c 4,5 bash .ci/run`` with an empty HOME on a
       clean clone of the commit that took the least write pulse over
       every corner and level, beside a copy of the shared folder,
       2026-12-25, while other cores were mostly idle
   * - installs, views and the netlist check in CI
     - 3 minutes on 2 cores
     - about 25 s wall (the Debian packages were already installed)
     - the same CI run, from its start to pytest
   * - pytest in CI, with the short size studies and the 500-instance study
       chain
     - 15 minutes on 2 cores
     - 804 s wall, and 41 s more for the listed miss; the CI population
       test alone 239 s. The three clean-clone CI runs before it the same
       day took 928, 998 and 1029 s, over the line, with the same tests
       but the write pulse's; their study chain alone varied from 247 to
       315 s
     - the same CI run; the chain is
       ``test_ci_population_equals_the_committed_one``, the energy tests and
       the development check on 5 instances
   * - one column pattern run
     - not budgeted in the plan
     - 15.3 to 17.5 s at tt on one core
     - three schematic runs of ``benches/column.sp`` through
       ``thoram/ngspice.py`` under ``taskset -c 5``, 2026-12-24
   * - ``make study``, 10,000 instances
     - 2 hours on 2 cores (60 minutes aimed at)
     - on the committed cell not measured on 2 cores: 1913 s (31 min 53 s)
       wall on 6 cores with ``make setup``, ``make study-check`` and ``make
       study-energy``. On 2 cores, for the cell of 9.483 um2, 1 h 4 min 3 s,
       within the plan's 2 hours and 4 minutes over the 60 minutes aimed at
     - ``taskset -c 0-5 make study STUDY_JOBS=6`` and the two checks on a
       clean clone on 2026-12-25 (2000 decks of 5, the committed cell),
       while a CI population ran on two of the same cores for 8 minutes;
       the 2-core run the same day with ``STUDY_JOBS=2``
   * - the CI study's population of 500 instances
     - 8 minutes on 2 cores for the study chain
     - 280.6 s wall on its own; 251 s as
       ``test_ci_population_equals_the_committed_one`` in the CI run, and
       the check's tests a few seconds more
     - ``taskset -c 2,3 thoram study population --instances 500 --jobs 2``
       on 2026-12-24, 100 decks of 5, while another run used two other
       cores
   * - ``thoram size``, the footprint search with the finalist's Monte
       Carlo and the band iteration
     - 40 minutes on 2 cores
     - 35 min 20 s, one round that agreed at once (1011 trials, 21
       finalists sampled). The run before it the same day, with the same
       search, took 42 min 21 s, over the line. The first run with the band
       file of the cell committed before needed two rounds and 2 h 35 min
       in two parts (72 min of round 1 with the finalists sampled whole,
       stopped, and 83 min resumed with the sampling stopped at the first
       failing corner; 2678 trials)
     - ``taskset -c 0,1 make cell`` on a clean clone of the commit that
       removed the pending row of pytest, with an empty HOME, on
       2026-12-25, from the end of ``make setup`` to the sizes file, while a
       CI run used two other cores for its first 24 minutes; the run
       before on the same cores, the first run the same day with
       ``taskset -c 2,3``
   * - ``make cell``
     - 70 minutes on 2 cores
     - 64 min 55 s (3895 s) wall, SIGNOFF PASS of the bit cell, the switch
       and the arrays, the committed cell picked again; the search 35 min
       20 s and the fits, calibration, faults, views, crossings, write
       pulse at 20 conditions, electrical figures, ``thoram bands``,
       sign-off and datasheet 29 min 35 s. Every file it wrote, the
       search's record included, equals the committed one. The run before,
       with the write pulse at one condition, took 59 min 13 s; ``make
       write-pulse`` alone takes 7 min 16 s
     - the same ``taskset -c 0,1 make cell`` run, timed as a whole process;
       ``taskset -c 2,3 make write-pulse`` on a clean clone on 2026-12-25,
       views included, while other runs used other cores
   * - ``make range`` in CI
     - 2 minutes on 2 cores
     - about 57 s wall, 13 clean of 13
     - the same CI run, two cases at a time
   * - short ``thoram size`` study in CI
     - part of pytest's 15 minutes
     - 148 s wall for the short study and the killed-run study together
     - ``taskset -c 6,7 python -m pytest tests/test_size.py -k "killed or
       short_study"`` on 2026-12-25. The short study makes 6 trials on 2
       jobs in three calls, with a pruned trial, one outside the bounds, one
       failing a row, and a call stopped in the middle and resumed
   * - one trial of the cell committed on 2026-12-24
     - not budgeted in the plan
     - 17.9 s wall (16.4 to 18.8) with the model extract, 191.3 s with the
       plain library call
     - ``thoram trial --models extract`` against ``--models library``,
       three runs each in turn on one pinned core, 2026-12-24 (sizing note,
       Models of a trial)
   * - ``signoff run signoff/colswitch.toml``, the switch's sign-off part of
       CI
     - 5 minutes on 2 cores
     - 42 s wall, SIGNOFF PASS: the three cells, the switch bench at five
       corners and the fault ``swapped_select``
     - ``taskset -c 2,3 signoff run signoff/colswitch.toml`` on 2026-12-25,
       while other runs used other cores; 30 s in the CI run of the row CI
       as a whole, 53 and 49 s in the two before it
   * - ``signoff run signoff/array.toml``, the arrays' sign-off part of CI
     - 20 minutes on 2 cores
     - 919 s wall (15 min 19 s), SIGNOFF PASS, with 64 cycles of 4.2 ns and
       a 100 ps print step; the full array's one run at tt is most of it,
       while the trimmed array's five corners share the other core. With
       cycles of 4.5 ns and a 50 ps print step it took 1137 s on its own
       and 1238 s in the CI run of that deck, over the line
     - ``taskset -c 4,5 signoff run signoff/array.toml`` on 2026-12-25,
       while the bit cell's and the switch's sign-off ran on two other
       cores; 767 s in the CI run of the row CI as a whole, 947 and 955 s
       in the two before it
   * - one run of each array deck on the schematic at tt
     - not budgeted in the plan
     - 321 s for the 16x16 array and 59 s for the
       16x4 array, on one core each (403 and 56 s with the 4.5 ns cycle and
       50 ps print step)
     - ``thoram/ngspice.py`` on the committed netlists under ``taskset -c
       2`` and ``-c 3`` at the same time on 2026-12-25
