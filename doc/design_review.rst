Design review
=============

The rows below are the faults found in the architecture before any design work (R1 to R12), the
cases of the second review of the plan (S1 to S3), the review of the cost changes made after the
first cells landed and before the whole-library rebuild (C1 to C7), the findings of the
sg13g2_ebufn_2 build (E1 to E4), of the first validation (V1), of the review of the linearity and
disable change that followed it (L1 to L5), of the first Monte Carlo (M1 to M3), of the plan to
validate every written arc (W1 to W7), and of the shift-precision and tail-draw change and of the
disable definition (P1, W8, T1 to T5). Each row gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. A row marked open names the issue that
will build its cover.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The disable delay of sg13g2_ebufn_2 never triggers on a capacitor, because nothing moves Z
       once both output devices are off.
     - high
     - Hold Z at half the supply with a source and end the delay when its current falls to 10% of
       the driven value; hold that definition to the kit's disable tables at nom (E4).
     - ``tests/test_three_state.py``: the disable testbench on ebufn_2 at nom and v0p6, driven high
       and low, against the kit's disable tables at nom, on a capacitor where Z never moves, at the
       10% current limit on a driver with a known current, and against a reading of its own current
       waveform; the definition check of E4
   * - R2
     - OpenSTA's path sigma adds only each arc's own delay sigma and takes the next stage at the
       mean slew, so it cannot be held to a chain Monte Carlo by 10%.
     - high
     - Split the path check into OpenSTA against the root-sum-square of the written sigmas and the
       chain's linear sum against paired direct runs.
     - open, issue 8
   * - R3
     - A sigma-only table puts OpenSTA's late 3-sigma point at a third of the true 99.865th
       percentile for an arc that one device dominates.
     - high
     - Write ocv_mean_shift, ocv_std_dev and ocv_skewness beside ocv_sigma and time in
       skew_normal mode; the tail is the 99.865th percentile of 10⁶ draws.
     - ``tests/test_liberty.py`` fixes the skewness unit in OpenSTA on a side file from tests/cases;
       ``tests/test_rtn.py`` and ``tests/test_sigma.py`` hold the formulas to 10⁶ draws and a
       hand calculation
   * - R4
     - A fixed tiny time step made each run 10 to 20 times slower with no gain in k.
     - high
     - Default tolerances, the time step tied to the expected output slew, the ramp's corners as
       breakpoints.
     - ``tests/test_method.py``, k at the reference point against a reltol 1e-6 run, within 1%;
       ``benchmarks/time_step_cap.py`` on inv_1 and nor3_1 at nom and v0p6, table corners and
       reference point, worst 0.83% at 25 points a slew (doc/method.rst)
   * - R5
     - The first plan's run count did not fit CI on two cores.
     - high
     - Central differences (1 + 2n runs per point and edge), default tolerances, a measured CI
       sample: sg13g2_inv_1 at four corners and sg13g2_nor3_1 at nom, with the rest of the
       library committed under lib/ by ``make library``.
     - the CI time measured on two cores in the closing note of issue 3; reports/library.md for
       the library build
   * - R6
     - Interpolating k misses by up to 73% where the input ramp dominates.
     - high
     - Interpolate dτ/dVT and add table points to the sensitivity grid until the table point
       nearest each sensitivity cell's middle lands within 3%.
     - the sensitivity step on every arc of both cells at nom; ``tests/test_refinement.py`` holds
       the limit
   * - R7
     - At nom the validation scale leaves sigma under the 1 ps floor, so two of the three planted
       faults pass.
     - high
     - Validate each listed arc at its largest slew and load and say which term of each bound
       governs.
     - the three [[fault]] entries of signoff/besig.toml, each caught at v0p6 where the 10% term
       governs (Planted faults below); the governing term of every row in reports/montecarlo.md
   * - R8
     - The first linearity sweep started at ±20 mV and had no point inside the range at 0.8 V and
       0.6 V.
     - medium
     - Sweep ±1 to ±160 mV, interpolate, and list a range below the smallest point.
     - ``tests/test_validate.py``: the range reader on a curve that crosses 5% between sweep points
       and in the last interval, one past 5% at 1 mV (unresolved), one just inside, and unequal
       signs in both orders; the sweep of inv_1 at nom against k at 2 mV; the ranges of every
       corner in reports/linearity.md
   * - R9
     - Fitting VT with α at 0.6 V drove α to 7.
     - medium
     - VT by constant current, α over VT + 0.2 V to VDD, equation (3) not applicable where
       VDD − VT < 0.3 V.
     - ``tests/test_alpha.py``: VT and α of sg13g2_lv_nmos at nom against a hand calculation from
       the sweep's points, the 0.3 V limit just met and just missed, and a falling current; the
       fits of every corner in reports/linearity.md
   * - R10
     - A template grid would extrapolate sg13g2_buf_8 eight times past its table.
     - medium
     - Each cell's own index and max_capacitance, read from the shipped Liberty.
     - ``tests/test_kit.py`` reads buf_8's grid to 2.4 pF; signoff's liberty and arcs checks on
       lib/CORNER/sg13g2_buf_8.lib at four corners; ebufn_2 is open, issue 4
   * - R11
     - A weak cell at 0.6 V drives a strong one at twice its last slew index.
     - medium
     - Extend every cell's slew index at a corner to the largest output slew of any written cell.
       ``besig target`` finds it; sg13g2_nor3_1 rising into 0.3 pF sets it at every corner
       (3.76 ns at nom, 31.6 ns at v0p6).
     - ``tests/test_target.py`` (a target just past and just inside the last index);
       lib/CORNER/slew_target.json; the path test with a weak cell driving a strong one is open,
       issue 8
   * - R12
     - Ranking at the table's largest value puts every arc at the slowest input and lightest load.
     - medium
     - Rank at the reference point and give the largest value and its place beside it.
     - ``tests/test_findings.py`` (the ranking, the largest value in the table and the tail on
       unequal inputs in both orders, ties by cell and then arc); reports/findings.md
   * - S1
     - The planned checks read the sensitivities, not the written side files, so swapped rise and
       fall sigma tables or sigma in the wrong unit would ship; slew sigma has no Monte Carlo
       bound.
     - high
     - Read all four ocv_sigma tables back from each side file and hold them, scaled by the
       validation factor, to the Monte Carlo sigma of delay and slew, one point off the
       sensitivity grid.
     - ``besig montecarlo`` reads the four tables of every selected arc back from build/lib at the
       listed points, which the paired Monte Carlo holds to direct runs, transitions included, and
       at the centre of the last grid cell, off the grid, against coefficients run there;
       ``tests/test_montecarlo.py`` fails a cell_fall table 12% high off the grid, and
       ``tests/test_liberty.py`` catches a rise and fall swap and a unit error in the writer
   * - S2
     - Z of sg13g2_ebufn_2 is indexed by total net capacitance; a testbench that loads Z with the
       index value counts Z's own capacitance twice once OpenSTA adds the pin capacitance. A ramp
       on Z at nom with TE_B high drew 4.54 fF with A low and 5.5 fF with A high, against the
       axis offset of 0.0045 pF (0.0055 pF less the usual 0.001 pF).
     - high
     - Load Z with the index value less Z's off-state capacitance of the output edge, in the direct
       runs too, and put a lightly loaded ebufn_2 in the path chain.
     - ``tests/test_three_state.py`` holds the testbench load to the index less Z's capacitance and
       shows that OpenSTA adds Z's rise and fall capacitance to the net; the path chain is open,
       issue 8
   * - S3
     - The validation list leaves the enable and disable arcs of sg13g2_ebufn_2 without a Monte
       Carlo check.
     - high
     - List a rise and a fall arc of every class of every written cell and fail the build where a
       written class has none.
     - open (signoff/pending, plan:validate:every_arc_class); the Monte Carlo runs on every arc of
       the list
   * - C1
     - A four-corner xor2_1 sample with its Monte Carlo and the ebufn_2 classes would take 55 to
       73 minutes of CI on two cores.
     - high
     - CI rebuilds sg13g2_inv_1 at four corners and sg13g2_nor3_1 at nom; xor2_1 enters CI through
       the validation's listed points, whose Monte Carlo runs at nom and v0p6.
     - the CI sample and its measured time in the closing note of issue 3; the Monte Carlo at nom
       and v0p6 on three listed arcs and its CI time in the closing note of issue 6
   * - C2
     - A stamp of configuration, kit files and package version misses code changes and the
       previous step's files, so a fixed deck or a refined nominal grid leaves stale tables.
     - high
     - Stamp each step with a hash of its source modules and the deck templates, every file it
       reads (the kit's .spiceinit and the ngspice program included) and every setting it reads.
     - ``tests/test_stamp.py``: a change of a deck, a kit file, a nominal table or a setting
       reruns exactly the steps that read it
   * - C3
     - A slew index extended in the library but not in CI's lone rebuild makes [[rebuilt]] fail on
       every landing.
     - high
     - A first pass finds each corner's slew target and writes it to the committed
       lib/CORNER/slew_target.json; every nominal table is built on it and stamped with it.
     - the [[rebuilt]] entries of signoff/besig.toml on the CI sample at four corners
   * - C4
     - The swap fault reruns the sigma stage on xor2_1 build files that CI no longer makes.
     - high
     - The validation writes its listed-point coefficients in the sensitivity file format under
       build/validate, and each fault reruns them.
     - the three [[fault]] entries, whose command ``besig montecarlo --force --corners v0p6`` runs
       the coefficients again on the copy and takes the direct runs from its cache
   * - C5
     - Dropping idle devices would save at most about 1.5 times on sg13g2_nor3_1 and nothing on
       sg13g2_inv_1, and the whole library is already built.
     - medium
     - Not built. Every device runs at every point.
     - the sensitivity step, which perturbs every device of every arc at every point
   * - C6
     - A run stopped sooner than before changes the numbers: ngspice takes the smaller of the step
       and a fiftieth of the stop as its largest step and starts at a tenth of the smaller of the
       step and a hundredth of the stop. In a run of ``benchmarks/runner_cost.py`` on sg13g2_nor3_1
       at v0p6 with the largest step given and no floor on the stop, the nominal delay at 0.0966 ns
       and 0.039 pF moved by 0.45% (5.5 ps), nearly the benchmark's tenth of the bound.
     - high
     - The step cap is given as the largest step too, and the short stop is kept past 101 steps, so
       that the first step and every later one are those of a run to the full stop.
     - ``tests/test_stop.py``: the largest step equal to the cap at a short and a long stop, the
       short stop at its last threshold, at 101 steps and at the full stop, and a short run against
       the runner before the change; ``benchmarks/runner_cost.py`` (README, Benchmarks)
   * - C7
     - A short stop before a crossing gives an empty measure, or for a disable run a delay cut at
       the end of the run.
     - high
     - A run without a crossing, and a disable run whose held current is still above a tenth of
       its driven value, runs once more to the full stop in a session of its own, and a point that
       has no crossing even then stops the step with the point named. No run gets a default.
     - ``tests/test_stop.py``: a short stop before the output's crossing rerun to the same values
       as a run to the full stop, and a sensitivity point that misses rerun alone;
       ``tests/test_method.py``: a point with no crossing at either stop;
       ``tests/test_three_state.py``: a held current just above a tenth at both stops
   * - E1
     - The sign-off command loads Z of sg13g2_ebufn_2 with the table's index value, while OpenSTA
       adds Z's own capacitance to the net before it looks a table up. Its arcs check at nom missed
       11 of 18 items of lib/nom/sg13g2_ebufn_2.lib, built on the total net capacitance, by 5.4% to
       76%, each below its own run.
     - high
     - Keep the total net capacitance, which OpenSTA and the kit's Z axes use. ebufn_2 stays in the
       command's cell list but out of the files it reads, with a ``tool:`` row in signoff/pending,
       and ``besig direct`` times its written tables with Z loaded by the index less the written
       capacitance, within 5% or 2 ps.
     - ``tests/test_three_state.py`` (OpenSTA adds Z's capacitance), ``tests/test_direct.py``, and
       ``besig direct`` in CI on the committed side files
   * - E2
     - The pull-resistor testbench of R1 times a move of Z that waits for Z's own capacitance to
       charge through the resistor, about ln(10/9)·R·C after the driver lets go, which at nom is as
       long as the disable delay of the edge that leaves 1 (28.5 ps). At 0.174 ns and nom the two
       testbenches differ by 22% on the edge leaving 0 and by 55% on the edge leaving 1, past the
       30% of the check.
     - medium
     - Replaced by E4. The resistor testbench was run at R, 2R and 4R and extrapolated to no
       resistance (L5). In the rebuild at commit a342eeb that check was unresolved on both edges at
       every corner, the slope 3.0 to 4.1 times ln(10/9)·C, so it was dropped with its deck and
       tests.
     - replaced by E4
   * - E3
     - At v0p6 the disable transition of sg13g2_ebufn_2, the time the held source's current takes
       from 80% to 20% of its driven value, steps from 216.8 ps to 196.9 ps between input slews of
       0.915 ns and 0.920 ns while the delay stays smooth, so the nominal grid cannot converge on
       it. The current steps up by about 0.5% of its driven value where the input ramp ends, as
       TE_B couples into Z. At 0.915 ns that step lifts the current back over 20% after its first
       crossing, so it crosses three times and the last crossing comes 23 ps after the first; at
       0.920 ns it crosses once. At the same corner the disable coefficients of the edge that
       leaves 1 differed by 10.99% between the ±5 mV and ±10 mV steps, past the step check's 3%.
     - medium
     - Take the time at which the current falls to a level as the time it spends above that
       level, integrated exactly between time points. It equals the crossing time where the
       current falls monotonically and moves continuously as the step passes a level. The limits
       of the nominal grid and the step check are unchanged. In the rebuild at commit a342eeb the
       nominal grid at v0p6 converges in 7 rounds on 46 × 13 points. The step check of the edge
       that leaves 1 still misses, by 11.00%, because its ±5 mV difference is near the time step's
       own error there. An eighth of the time step brings that point to 1.62%, but the build keeps
       its step. The disable runs now halve their cap until the step check meets 3% (T4).
     - ``tests/test_three_state.py``: the transition at v0p6 at 0.915, 0.9175 and 0.920 ns
       (201.5, 199.2 and 196.5 ps), each half of the interval moving it by at most three quarters
       of the whole; a linear fall to 9.5% and 9.99% timed at 10% and one that ends at 10.01%
       refused; the step check at v0p6 missing at the slew over 25 and met at the slew over 100
   * - E4
     - The disable definition check by R, 2R and 4R cannot resolve on this driver: the slope is
       3.00 to 4.09 times ln(10/9) times Z's off-state capacitance at every corner and the
       intercept is negative leaving 1, while the holding testbench gives 82.0 ps and 28.5 ps at
       nom and 0.174 ns against the kit's 88.75 ps and 27.73 ps.
     - high
     - The holding testbench's disable delay is held to the kit's three_state_disable tables at
       nom, each edge's median error over the kit's grid within 25%, and the resistor testbench is
       dropped. A miss leaves the arc out at every corner.
     - ``tests/test_three_state.py``: medians just past and just inside 25% with unequal edges in
       both orders, a kit grid read between, in the last interval of and past the written grid,
       a kit file without the disable group and a garbled kit table; the check at nom in CI by
       ``besig direct`` on the committed side file, and in reports/library.md
   * - L4
     - A disable arc that passes its definition check would be written with no 5% or 2 ps check
       against direct runs, and E3's transition step would then leave all of sg13g2_ebufn_2 out
       at v0p6.
     - high
     - ``besig direct`` times the written disable delay and transition on the holding testbench at
       the reference point and at the centre of the grid cell above it, within 5% or 2 ps, and
       names a disable arc that a side file leaves out.
     - ``tests/test_direct.py``: a disable delay written 6% over its run fails and one 4% over
       passes where the 5% term governs, the worst row in both orders, and a disable arc without
       its transition table named; ``besig direct`` in CI on the committed side files
   * - L5
     - Two resistor values always fit a line, so an extrapolation from two could not fail, and
       E2's own numbers suggest an intercept 45% under the holding testbench.
     - medium
     - Replaced by E4. The check took R, 2R and 4R and held the time at 2R within 10% of the line
       through the other two and the slope within 10% of ln(10/9) times Z's own capacitance; it
       never resolved on this driver.
     - replaced by E4
   * - V1
     - With every device of sg13g2_xor2_1 shifted at once by ±0.7 times inv_1's one-device range,
       the linear sum misses 5% on A_X_nB and B_X_nA at every corner and on B_X_A at v0p6, worst
       14.58% at v1p0 and, at v0p6, 13.27 ps against a direct shift of 0.30 ps. A pattern and its
       mirror miss with offsets of the same sign, so the miss is a second-order term summed over ten
       devices. Such vectors hold mixed signs that RTN does not produce.
     - high
     - Read a cell range per arc along the stated distribution, gate the linear sum on draws of
       that distribution at the validation scale, and keep the sign patterns as a study whose
       misses stand as ``departure:`` rows and leave the arc written.
     - the draw gate of ``besig validate`` at four corners in CI, and the departure rows of
       signoff/pending; ``tests/test_validate.py`` holds a draw miss that leaves its arc out and a
       study miss that keeps it, each in both orders, and repeats the falling B_X_nA study row at
       nom with 200 points a slew and reltol 1e-5
   * - L1
     - Sign patterns off the ray that the range was read on still miss, and all devices up on that
       ray passes by construction.
     - high
     - Gate on draws of the distribution, which lie on no fixed ray.
     - the draw gate; ``tests/test_validate.py`` checks one inv_1 draw at nom by hand, from its two
       standard normal values, the 1/(W L) law and the two coefficients
   * - L2
     - A smaller range pulls the validation scale to 1 or below, so sigma at the listed largest
       points falls under 10 ps and the 1 ps floor governs unnoticed; below 1 the checks would run
       on a narrower distribution than the tables.
     - high
     - The scale is never below 1. Where the stated distribution leaves a cell range the checks run
       at 1 and a miss leaves the arc out. A listed largest point under 10 ps of sigma at the scale
       used is named in the report and stands in signoff/pending as a ``floor:`` row.
     - ``tests/test_validate.py``: the largest draw just inside and just past the range, a stated
       distribution past the range giving 1, the least of unequal ranges in both orders, and a
       sigma of 9.99 ps named where one of 10 ps is not; the floor rows of reports/linearity.md
       against signoff/pending
   * - L3
     - The cell-range ray is the mean-shift direction, which crosses zero where coefficients of
       both signs cancel, so a 5%-only reading comes out unresolved or tiny and as a corner minimum
       would stop every cell at that corner.
     - high
     - Read each range with the gate's own bound (5% or 2 ps) and keep a range per arc; the
       corner's least range is not an input, and an unresolved arc is left out alone.
     - ``tests/test_validate.py``: a sweep through zero held by the 2 ps term, a range crossing the
       bound between sweep points, just past and just inside at the first multiple, and an
       unresolved arc that leaves out only itself
   * - M1
     - The validation scale was read on the delay alone, so the output slew left its linear range
       first. sg13g2_inv_1 A to Y at v0p8, at the largest slew and load (9.79 ns, 0.3 pF) and scale
       16, had a fall transition sigma of 9.10 ps from the linear sum against 10.21 ps direct,
       1.12 ps past its bound of 1.02 ps. The direct shifts were a quadratic of the linear ones,
       0.0029 /ps times its square, within 0.10 ps.
     - high
     - Read the cell range on the output slew as well as the delay. The scales of sg13g2_inv_1 fall
       from 64, 32, 16 and 4 to 16, 8, 4 and 1 at nom, v1p0, v0p8 and v0p6, and that of
       sg13g2_xor2_1 at v0p8 from 4 to 2. More largest points then stand as ``floor:`` rows.
     - ``tests/test_validate.py``: a range bent in the delay and one bent in the slew, each read on
       its own table; every row of reports/montecarlo.md at four corners and both points
   * - M2
     - The validation measured its nominal on the pilot's guess while every shifted run took its
       time step and stop from that nominal. At v0p6 the output slew of sg13g2_xor2_1 B to X with A
       high at the largest point, 23.19 ns, moved by 4.4 ps between the two, which left its slew
       range unresolved at 1 times the median.
     - medium
     - Keep the guess fixed, measure the nominal again on it, and run every shifted run on the
       same guess.
     - ``tests/test_validate.py``: a run with every source at zero reproduces the nominal of
       sg13g2_inv_1 at both points and edges to the last printed digit
   * - M3
     - The skewness of the linear sum over 10⁶ draws cannot be held to 1%. Over 100 batches of the
       draws its standard error is 1.2% to 38%, and 153 of the 160 rows of the library's Monte
       Carlo miss 1%, while the mean shift and sigma pass on all of them.
     - medium
     - None. The limit stands, the rows stand in signoff/pending as ``analytic:skewness``, and the
       report gives the standard error of every drawn figure.
     - the Analytic figures section of reports/montecarlo.md and its test against signoff/pending
       in ``tests/test_montecarlo.py``
   * - W1
     - Taking departures off signoff/pending would drop failing study rows from every list
       (sg13g2_xor2_1 A_X_nB at v0p6: 14.27 ps against 28.80 ps direct), while at 0.6 V the
       study's shifts are only 3 to 6 times each device's 99.865th percentile.
     - high
     - Departures stay in signoff/pending as listed misses. Floor points leave it, because they
       meet the bound by its absolute term, and reports/linearity.md names them.
     - the departure rows of signoff/pending against reports/linearity.md
   * - W2
     - With every arc listed, sg13g2_ebufn_2 stopped the library Monte Carlo, since the off-grid
       read-back refused a three-state output and any miss raised.
     - high
     - Each corner lists the arcs its side file keeps. Z is loaded in the sample decks and the
       read-back at the index value less its off-state capacitance, as ``besig direct`` loads it.
       With ``--library`` a miss leaves its arc out of build/lib and the step goes on. The disable
       arc is not listed, because its definition check leaves it out at every corner. Its decks run
       on its own holding testbench, and with the arc listed at nom in a copy of commit 1116e64 the
       draw gate passed 64 of 64 rows, the tail runs 16 of 16 and the Monte Carlo 8 of 8.
     - ``tests/test_montecarlo.py``: the A_Z sample deck's load on both edges against the side
       file's capacitances, and the disable sample decks on the holding testbench; the library run
       of reports/linearity.md and reports/montecarlo.md with sg13g2_ebufn_2 at four corners
   * - W3
     - sg13g2_inv_1 A_Y at v0p6 has a cell range of 12.1 times the median on its rise slew, under
       the stated 99.865th percentile of 14.97 times, and none of the 200 draws reached it.
     - high
     - Two fixed tail runs at every listed point and edge at the arc's scale, the dominant device
       alone at 14.97 times its median and every device on the range's ray at the multiple whose
       linear delay shift equals the linear sum's 99.865th percentile, each held to 5% or 2 ps on
       delay and slew. A miss leaves the arc out at that corner.
     - ``tests/test_validate.py``: the ray multiple of a two-device arc by hand on both sides of
       zero, a miss on either run leaving only its arc out, and a run just inside its bound; the
       Tail runs section of reports/linearity.md
   * - W4
     - CI rebuilt sg13g2_nor3_1 at nom but validated none of its arcs, so an arc that the library
       leaves out would come back in the CI-built file.
     - high
     - CI validates every arc of every pair it rebuilds. The rebuilt multi-input pair is
       sg13g2_nand2_1 at nom. With sg13g2_nor3_1 at nom and its three arcs in the validation and the
       Monte Carlo, a CI run on 2 cores at commit 246e0de took 2,632 s, past 40 minutes; with
       nand2_1, the CI run of commit 4756057 took 2,138 s.
     - the ``[[rebuilt]]`` entry on nand2_1 at nom and its two arcs in the CI list
   * - W5
     - Running the CI Monte Carlo on every arc of the CI list would take about 15 minutes more on
       2 cores.
     - medium
     - The CI Monte Carlo arcs are named in ``[montecarlo] sample``: inv_1 A_Y and xor2_1 A_X_nB
       and A_X_B at nom and v0p6, and nand2_1 A_Y and B_Y at nom.
     - ``tests/test_montecarlo.py``: the shipped selection by corner
   * - W6
     - A scale per cell was set by the cell's narrowest arc, so an arc with a wide range ran where
       the 1 ps term governs.
     - medium
     - A validation scale per arc and corner from that arc's own cell range. Each sample deck
       holds one arc, so it costs no runs.
     - ``tests/test_validate.py``: a range just inside and just past a power of two, and two arcs
       with unequal ranges in both orders, each keeping its own scale
   * - W7
     - The skewness formula was held only to 10⁶ draws, whose skewness has a standard error of
       1.2% to 38%, so its 1% could not be met whatever the formula.
     - medium
     - The mean shift, sigma and skewness formulas are held to 1% against Gauss-Hermite quadrature
       of each lognormal's central moments, summed with the same coefficients, and a miss fails the
       step. The draw comparison keeps its bound and stays a listed miss with its standard error.
     - ``tests/test_rtn.py``: one lognormal at s = 0.902 against its closed forms, skewness 4.77,
       and a two-device sum with coefficients of both signs by hand; the Analytic figures section of
       reports/montecarlo.md
   * - P1
     - The step cap of the output slew over 25 leaves 1 to 3 ps of noise in a shift. At
       sg13g2_inv_1's largest point at 0.6 V a 0.3 mV increase on XP0 moves the 11.3 ns slew by
       −14.0 ps at the slew over 28 against −14.8 ps at the slew over 450, and the slew misses of the
       library validation at a740993 were 2.1 to 3.1 ps of 2.0 to 2.3 ps allowed.
     - high
     - A step study per listed arc and corner halves the cap until the largest draw's shift moves by
       at most a tenth of its bound, at most four times, and every run of the arc that is
       differenced against a nominal outside the coefficient step runs with that nominal at the cap
       found, at both points.
     - ``tests/test_step_study.py``: a study that settles at the second halving, one just past a
       tenth at the fourth, one without a result, the cap found used at the reference point, and the
       shift of one testbench point at two caps against a hand reading of its waveforms; the Step
       study section of reports/linearity.md
   * - W8
     - The tail run on the range's ray set every device to one multiple of its median; where the
       coefficients cancel along the ray the multiple reached 49.37 (sg13g2_xor2_1 B_X_nA, nom) and
       46.92 (sg13g2_buf_8 A_X, nom), past both cell ranges, so both arcs missed by construction.
     - high
     - Two percentile draws of the 10⁶ fixed-seed tail draws, of nearest rank to the 99.865th and
       the 0.135th percentile of the linear delay sum, ties broken by draw index, each device at its
       drawn shift; the dominant-device run stays.
     - ``tests/test_step_study.py``: the draws of nearest rank on unequal sums in both orders, ties
       and garbled sums; ``tests/test_validate.py``: each draw's linear sum equal to the order
       statistic of its rank to 1e-9 on both tails
   * - T1
     - The study settles the shift at the arc's scale, but the scale comes from a cell range whose
       sweeps run at the studied cap; sg13g2_inv_1 A_Y at v0p6 read its range of 12.1 times at P1's
       own noisy point.
     - high
     - The study runs at scale 1, the sweeps run at the cap found and set the scale, and the study
       runs again at that scale, until the cap or the scale repeats, at most four rounds, each in the
       report. A round limit reached is a miss.
     - ``tests/test_step_study.py``: a second round that halves again redoes the range and the
       scale, rounds that end at once at scale 1, and rounds that do not repeat
   * - T2
     - Only the direct side was converged: at sg13g2_nor3_1's largest point at 1.0 V the slew
       coefficients at the slew over 25 are off by up to 5.8% from a run at the slew over 800.
     - high
     - At the largest point the arc's coefficients are run again at the studied cap, and the linear
       sums of the study's draws from both sets must agree within a tenth of the bound on delay and
       slew, or the arc is left out until its pair is rebuilt at a finer coefficient cap.
     - ``tests/test_step_study.py``: two coefficient sets a tenth of the bound apart, just over and
       just under, on delay and slew in both orders; ``benchmarks/time_step_cap.py`` at each
       corner's largest point, which set the coefficient cap of nom, v1p0 and v0p8 to the slew
       over 50 (README, Benchmarks)
   * - T3
     - The kit's disable tables are flat in load, so a median over its grid is one slew row's
       error: a testbench that matches at 0.3294 ns and misses the other six slews by 30% would
       pass a median of values.
     - medium
     - The median of the pointwise errors over the kit's grid, each edge apart, with the error at
       each of the seven slews and the worst in the report.
     - ``tests/test_three_state.py``: a table that matches the kit only at the middle slew and
       misses the other six by 30% fails with each slew's error; the per-slew table of
       reports/library.md
   * - T4
     - A study that does not settle would stop a whole corner in ``make library`` and fail CI on arcs
       already on record.
     - high
     - A study that does not settle is a miss of that arc and corner like any other: left out and
       listed with ``--library``, failing CI unless it is on record. The disable runs halve their
       cap from the corner's coefficient cap until the step check meets 3%, at most four times, and
       a check that does not settle is a miss of the disable arc by the same rule.
     - ``tests/test_cli.py``: a study miss on record passes and one not on record fails;
       ``tests/test_validate.py``: study and coefficient misses leave only their arc out, and a
       missing or garbled study stops the liberty step with the arc named;
       ``tests/test_three_state.py``: a disable step that settles at the second halving, one at
       its limit, one that does not settle in four halvings and leaves the arc out, and a garbled
       disable step
   * - T5
     - Where the cap ends at the slew over 100 or 200, those runs cost four to eight times as much,
       and the Monte Carlo samples are most of the validation's runs.
     - high
     - The samples keep the slew over 25 where the noise there, added in quadrature, moves the sigma
       by at most a tenth of the Monte Carlo bound, and run at the studied cap otherwise. The study's
       runs are counted for each cell and corner and the budgets are measured.
     - ``tests/test_step_study.py``: a noise just past and just inside a tenth of the bound, and the
       1 ps floor; the study's runs in reports/linearity.md and the README

Planted faults
--------------

Each fault is a patch under tests/faults and a [[fault]] entry of signoff/besig.toml whose command,
``besig montecarlo --force --corners v0p6``, runs the coefficients of the listed points again on
the patched copy and compares them with the cached direct runs. The figures below are that command's
on copies of commit 70fda75 with the build folder of a CI run of commit 246e0de, whose validation
and Monte Carlo at v0p6 hold the arcs of the present CI list. Every row named lies at the largest
slew and load of v0p6 (31.6 ns, 0.3 pF), where the 10% term governs. sg13g2_inv_1 is left out at
v0p6 and its miss is on record, so its rows, which miss under area_sqrt and wrong_corner, do not
count and every fault is caught on sg13g2_xor2_1.

.. list-table::
   :header-rows: 1
   :widths: 16 34 50

   * - Fault
     - Where it trips
     - Sigma shift there
   * - xor2_swap
     - sg13g2_xor2_1 A to X with B high, cell_rise, scale 2
     - 39.29 ps from the linear sum against 22.96 ps direct, +71%. Seven of the eight xor2_1 rows
       miss, the least A to X with B low, cell_rise, by +10.1%. sg13g2_inv_1 passes.
   * - area_sqrt
     - sg13g2_xor2_1 A to X with B high, cell_fall, scale 2
     - 173.11 ps against 54.00 ps, +221%. Every xor2_1 row misses, by +217% to +299%.
   * - wrong_corner
     - sg13g2_xor2_1 A to X with B high, cell_fall, scale 2
     - 8.11 ps against 54.00 ps, −85%. Every xor2_1 row misses, by −80% to −91%, because the
       coefficients are those of v0p8 at its own largest slew of 9.79 ns.
