Method
======

besig applies the sensitivity method of "Supply voltage and RTN in skewed ring oscillators"
(Sec. II.D, equations (4) and (7)) to the timing arcs of whole sg13g2_stdcell cells. Every number
it writes comes from its own ngspice runs on the kit's plain cell netlists with the kit's PSP models
(``cornerMOSlv.lib``, section ``mos_tt``).

Data flow
---------

Each step reads the files of the step before it and stops with an error that names the file when
one is missing or garbled. A failed ngspice run or measure is an error and never becomes a value.

============ ============================================ ====================================
Step         Reads                                        Writes under ``build/``
============ ============================================ ====================================
kit          netlist, models, shipped Liberty of the kit  ``kit/header.json``, ``kit/CELL.json``
target       kit files                                    ``lib/CORNER/slew_target.json``
                                                          (committed, outside ``build/``)
nominal      kit files, slew target                       ``char/CORNER/CELL.json``
sensitivity  kit files, nominal tables                    ``sens/CORNER/CELL.json``
sigma        nominal tables, sensitivities                ``var/CORNER/CELL.json``
validate     kit files, slew target, written side files,  ``validate/CORNER.json``,
             and without ``--library`` the committed      ``validate/sens/CORNER/CELL.json``,
             side files and ``signoff/pending``           and with ``--library``
                                                          ``lib/CORNER/CELL.lib`` without its
                                                          missed arcs and
                                                          ``lib/CORNER/CELL.left_out.json``
montecarlo   validation, its coefficients, kit files,     ``validate/montecarlo/CORNER.json``,
             written side files, and without              ``validate/samples/CORNER/CELL.json``,
             ``--library`` the committed side files and   and with ``--library``
             ``signoff/pending``                          ``lib/CORNER/CELL.lib`` without its
                                                          missed arcs and
                                                          ``lib/CORNER/CELL.left_out.json``
liberty      header, nominal tables, variation tables,    ``lib/CORNER/CELL.lib``
             validation and Monte Carlo of listed cells
report       nominal, sensitivity and sigma files,        ``report/findings_NAME.png``, and
             validation and Monte Carlo                   the two reports under ``reports/``
============ ============================================ ====================================

Threshold shift in the netlist
------------------------------

The cell's transistors are flattened into the testbench. The gate of each transistor ``Xn`` is
renamed to a private node and a source ``V_dvt_xn`` joins it to the gate net. A positive source
value weakens either device.

====== ========================================== ==========================
Device Source                                     Effect of a positive value
====== ========================================== ==========================
nMOS   V(gate node) = V(gate net) − ΔVT           slower pull-down
pMOS   V(gate node) = V(gate net) + ΔVT           slower pull-up
====== ========================================== ==========================

A multi-finger device carries one source, and its gate area is its total width times its length.

Testbenches
-----------

``besig/decks/delay.sp`` is the delay and slew testbench. The related pin is driven by a straight
ramp whose 20% to 80% time is the table's input slew, the side inputs are held at their sensitising
state, and the output is loaded with an ideal capacitor. Delay is measured at 50% of the supply on
both pins and slew between 20% and 80% of the output swing, as the shipped header gives. One
session per arc state alters the load and the ramp and loops over its points, one block from
``delay_point.sp`` per point and input edge.

Runs use ngspice's default tolerances. The ramp's corners are breakpoints of the pulse source. The
time step of a nominal run is capped at the expected output slew divided by 25 (``points_per_slew``
of ``[nominal]``), and the cap is given to ngspice both as the step and as the largest step of the
``tran`` line. A run stops half the expected delay plus slew (``stop_margin``) after the last
threshold that its measurements need, the output slew's second threshold, and never before 101 steps.
ngspice starts at a tenth of the smaller of the step and a hundredth of the stop, so with at least
101 steps and the largest step given, the stop changes neither the first step nor any later one,
and a run gives the same digits as a run to the full stop. The full stop leaves three expected
delays and four expected slews after the ramp. A run whose measure finds no crossing by its stop
leaves an empty value, and its point runs once more to the full stop in a session of its own; a
point that has no crossing even then stops the step with the point named. A disable run counts as
short of its crossing while its held current is still above a tenth of the driven value. The
coefficient runs take a cap for each corner (``points_per_slew`` of ``[sensitivity]``): the
slew over 50 at nom, v1p0 and v0p8 and over 25 at v0p6. ``benchmarks/time_step_cap.py`` sets it,
against runs with ``reltol=1e-6`` and the slew over 800, on the delay and on the slew coefficients at
each corner's largest point and reference point. The README gives its figures. The validation's step
study holds the direct runs and the coefficients at each listed arc as well (see Step study).

Before the first table, a pilot at the smallest input slew and the smallest and largest load gives
the expected delay and slew, with a window that doubles (eight times at most) until every measure
succeeds. Later runs take them from the tables already simulated.

ngspice is built with OpenMP here and starts two threads per run even with
``OMP_NUM_THREADS=1``. The run folders' ``.spiceinit`` therefore ends with
``set num_threads=1``, so that each worker holds one core.

Nominal tables
--------------

The grid starts from the cell's own 7 × 7 index in the shipped Liberty. besig simulates the centre
of every grid cell and compares it with bilinear interpolation of the simulated corners, for every
table of every arc. Where the centre misses by more than 2% or 1 ps, whichever is larger, the
interval is split. The axis to split is the one whose second differences beside the interval
predict the larger midpoint error, or both where they are within a factor of two. The check and
split repeat up to ten rounds; the residual of the last round is written with the tables. Six rounds
left the enable arc of sg13g2_ebufn_2 at v1p0 1.11 ps off at 4.309 ns, where its delay is only
9 ps. The same index serves every table of a cell at one corner.

At each corner the slew index of every cell is extended past the kit's last point (2.5074 ns)
until it covers the largest output slew that any cell of the library produces at its own
``max_capacitance``, so that one written cell driving another stays inside the tables. ``besig
target`` finds that target with a few runs per arc state at the last slew index and the largest
load, sets the input slew to the largest output slew found and repeats until the target moves by
less than 1%. The points it adds at most double from one to the next and the last is the target
rounded up at four digits. The target covers sg13g2_ebufn_2 through its A to Z arc before that
cell's own tables exist. It is written to ``lib/CORNER/slew_target.json``, a generated file that
is committed, so that CI, which rebuilds only its sample, builds every table on the same index as
the library. Every pin's ``max_transition`` is the last slew index.

An arc whose input is positive in some side states and negative in others gives one timing group
per state with a ``when`` condition. Otherwise one group covers all its sensitising states and its
delay and slew tables hold the largest value among them point by point.

Pin capacitance is the charge drawn from the driving source over a rising and a falling ramp at the
reference point, divided by the supply and averaged.

Three-state outputs
-------------------

sg13g2_ebufn_2 drives Z with the function A while TE_B is low. Its arcs come from the output's
``function`` and ``three_state`` attributes.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Arc
     - Liberty type
     - Testbench
   * - A to Z
     - combinational
     - TE_B is held at the level that enables Z, as any side input is held.
   * - TE_B to Z
     - three_state_enable
     - TE_B falls. A holds the rail that Z is driven to and ``.ic`` starts Z at the other rail.
       ``cell_rise`` drives Z to 1 and ``cell_fall`` to 0.
   * - TE_B to Z
     - three_state_disable
     - TE_B rises and a source ``vhold`` holds Z at half the supply. The delay ends when the
       source's current falls to 10% of its value before the edge, and the transition is the time
       the current takes from 80% to 20% of it. ``cell_rise`` leaves 0 and ``cell_fall`` leaves 1.

A disable arc cannot be timed on a capacitor, because once both output devices are off nothing
moves Z. A source at the driven rail carries no current, so the source holds Z at half the supply.
The disable bench does not depend on the load, so it runs once for each input slew and its value
fills every load of the table, and its sensitivity runs likewise.

The held current is not monotonic. TE_B couples into Z through the enable device's gate and the
stack node above it, so the current steps up by about 0.5% of its driven value when the input ramp
ends. Where that step lands near a level, a plain crossing measure jumps from one crossing to
another: at v0p6 the transition stepped from 216.8 ps to 196.9 ps between input slews of 0.915 ns and
0.920 ns (review E3). ``disable_measure.sp`` therefore takes the time at which the current falls to
a level as the time the current spends above that level, integrated exactly on the linear
interpolation between time points from the start of the run. This equals the crossing time where
the current falls monotonically, and it moves continuously as the step passes a level. A run whose
current has not fallen under 10% by its end is an error, since the time above a level is counted
only up to the end.

Z is indexed by the total capacitance of its net, as in the kit, whose Z axes start at its own Z
rise and fall capacitance plus 1 fF. OpenSTA adds the driver pin's own ``rise_capacitance`` or
``fall_capacitance`` to the net before it looks a table up, which ``tests/test_three_state.py``
shows with ``report_net``. Every testbench that loads Z therefore loads it with the index value less
Z's own capacitance of the output edge, and a load index that is not above it is an error.

Z's capacitance is measured with the driver off, for every input state in which TE_B turns Z off.
A ramp source drives Z from the operating point through a full rise and, in a second run, a full
fall. The charge over the swing gives the rise and fall capacitance, each averaged over the states,
and ``capacitance`` is their mean.

Z's capacitance is held to a second testbench at every corner, a current step into Z with the
driver off, timed over the whole swing from the operating point, for each off state and direction.
The two must agree within 5%.

The definition of the disable delay is held to the kit's own three_state_disable tables at nom, the
one corner where the kit ships them, and the corner whose supply and temperature are those of the
kit library's header. ``besig kit`` keeps the kit's delay tables of each timing group of a
three-state output. The written ``cell_rise`` and ``cell_fall`` of the disable arc are read at every
point of the kit's grid, by the same bilinear interpolation that sign-off uses, and the error at
each point is taken against the kit's value there. The median of those errors must lie within the
specification's 25% for nominal delays, each edge apart. The kit's disable tables do not depend on
load, so the median is in effect taken over its seven input slews, and a testbench that matched the
kit at one slew and missed the others would fail it (review T3). The A to Z and enable arcs are
compared the same way and reported beside the disable arc, without a limit. At the other corners
the kit ships no tables, and the definition is the same testbench at the corner's supply.

A pull-resistor testbench at R, 2R and 4R, extrapolated to no resistance, was the first definition
check. It never resolved: its time grew with R 3.0 to 4.1 times faster than ln(10/9) times Z's
off-state capacitance at every corner, so it was dropped with its deck (review E2, L5, E4).

The disable runs take their own time step cap. The held current falls to a tenth of its value near
the end of the edge, and at 0.6 V the cap of the other arcs leaves that crossing too coarse: the step
check of the edge leaving 1 missed its 3% by 11.03% at the slew over 25. The sensitivity step
therefore runs each disable case's step check (dτ/dVT at ±10 mV against ±5 mV at the reference
point) at the corner's coefficient cap first, and halves the cap until the check meets 3%, at most
``disable_halvings`` times (4). The disable case's coefficients then run at the cap found on every
sensitivity point, and the validation takes the library's coefficients of the disable arc at the
cap that the same halving finds. The sensitivity file and reports/library.md record each case's cap
and the check at every cap tried.

A cell whose capacitance check misses is left out. A disable arc whose definition check misses, or
whose step check does not settle in four halvings, is left out of the side file while the cell's
other arcs are written, and the liberty step writes the measured figures to
``CELL.left_out.json``. A definition miss leaves the arc out at every corner. In CI, where the
liberty step runs without ``--library``, such a miss fails the step unless signoff/pending lists the
arc by name (review T4). A miss of the nominal grid, the sensitivity grid or the step check on an
arc that is left out is written with it and does not leave the cell out.

The disable tables that a side file writes are held like every other table. ``besig direct`` runs
the holding testbench at the reference point and at the centre of the grid cell above it and holds
the written delay and transition within 5% or 2 ps. A disable arc that a side file leaves out is
named in its output, and a disable arc written without one of its four tables is an error that
names the arc. At nom ``besig direct`` also runs the definition check on the side file that holds a
disable arc, so CI holds the committed nom side file to the kit's tables, and a miss fails the step.

Sensitivity coefficients
------------------------

For one arc state and one point, ``sensitivity_point.sp`` runs the nominal transient and then loops
in one ngspice session over every gate source, sets it to −5 mV and +5 mV and resets it. That is
1 + 2n transients per input edge for n transistors. The central difference gives dτ/dVT and
dslew/dVT, and k = (dτ/dVT)/τ. A session holds up to four points of one arc state
(``points_per_session`` of ``[sensitivity]``), since each session first loads the PSP models, and
its records are told apart by point, source and shift.

Coefficients are simulated on a sensitivity grid that starts with the table's four corners and the
reference point (the third index of each of the cell's own axes, 0.174 ns and 0.039 pF for most
cells) and is a subset of the table grid. Between its points dτ/dVT is interpolated bilinearly,
never k, because k goes as 1/τ where the input ramp dominates.

For every sensitivity cell besig runs the table point nearest the cell's middle and compares its
dτ/dVT vector with the interpolated one. The error is the largest difference over the transistors
as a share of the largest direct coefficient. Where it exceeds 3% the point joins the sensitivity
grid, up to twelve rounds. The comparison is made at a table point because the variation tables are
written at table points, and a sensitivity cell with no table point inside has nothing interpolated.
On sg13g2_inv_1 at nom dτ/dVT has a diagonal ridge where the input ramp stops setting the delay, and
the grid grows to the whole table grid before every point lands within 3%.

The slew coefficients are interpolated on the same grid and are not refined. Their error at the
check points is written beside the delay's, on the scale of the larger of the two vectors, because
where the input ramp sets the output slew they are near zero and change sign from point to point.

The coefficients at the reference point are simulated once more at ±10 mV. The step check holds the
dτ/dVT vector of every arc state to the ±5 mV one within 3% of its largest coefficient; the change of
the slew coefficients is written beside it.

ΔVT distribution
----------------

For a device of gate area A = W·L, ln(ΔVT / 1 mV) ~ N(μ_A, s²) with μ_A = μ_ref + ln(A_ref / A),
μ_ref = −0.15, s = 0.902 and A_ref = 0.140 µm × 0.065 µm. The values are those of
"Supply voltage and RTN in skewed ring oscillators", Sec. III.E, and the 1/(W·L) law is that of
"RTN in logic circuits on a circuit matrix array", Sec. III.B. Both papers measured 65 nm
processes, not this kit. The first gives the parameters without a unit and its devices without a
length, so besig takes millivolts and a reference length of 65 nm. Shifts of different transistors
are independent, and every device is taken in its slow state, so a shift only weakens a device.

Variation tables
----------------

With g_i = dτ/dVT of transistor i at a table point:

============ ==============================================================
Figure       Value
============ ==============================================================
mean shift   Σ g_i E[ΔVT_i]
sigma        √(Σ g_i² Var[ΔVT_i])
skewness     Σ g_i³ μ3[ΔVT_i] / sigma³, μ3 the third central moment
3-sigma tail 99.865th percentile of Σ g_i ΔVT_i over 10⁶ draws, seed 20240611
============ ==============================================================

The transition tables use the slew coefficients. A group that covers several side states takes,
point by point, the state with the largest sigma, and its mean shift and skewness come from the
same state. The tail is written per arc state at the reference point in ``build/var``.

Liberty side files
------------------

Each cell and corner gets ``build/lib/CORNER/CELL.lib``, a library named ``besig_CELL_CORNER``. Its
units, thresholds and slew derate come from the shipped header and its operating conditions from
the corner. Each timing group holds the four nominal tables, ``ocv_sigma_cell_rise``,
``ocv_sigma_cell_fall``, ``ocv_sigma_rise_transition`` and ``ocv_sigma_fall_transition``, and the
moment tables ``ocv_mean_shift_*``, ``ocv_std_dev_*`` and ``ocv_skewness_*`` of the same four.
Sigma and standard deviation carry the same values. Every pin has ``max_transition``, the last slew
index, and every output has the kit's ``max_capacitance``.

A cell and corner whose nominal grid still misses its limit after ten rounds, whose sensitivity grid
misses 3%, or whose step check fails is left out of ``build/lib``. The liberty step prints it as left
out with the measured error, and sign-off then fails it as ``CELL/CORNER/present`` until
``signoff/pending`` lists it with that error.

OpenSTA 3.1 reads the LVF tables only through an ``lu_table_template``, takes ``sigma_type`` inside
each ``ocv_sigma_*`` group, and uses ``ocv_std_dev_*`` instead of ``ocv_sigma_*`` where both are
present. In ``skew_normal`` mode its late arc delay is nominal + mean shift + σ·(3 + 8γ/6) with γ
the plain skewness value; ``tests/test_liberty.py`` fixes that unit on a side file from ``tests/cases``.

Validation
----------

The validation checks the linear model against direct runs on fixed lists of arcs in the
``[validate]`` section of ``config/besig.toml``. An entry runs at every validation corner unless it
names its own ``corners``.

.. list-table::
   :header-rows: 1
   :widths: 14 18 48 20

   * - List
     - Key
     - Arcs
     - Run by
   * - CI
     - ``arcs``
     - sg13g2_inv_1 A to Y and the four arcs of sg13g2_xor2_1 at every corner, and sg13g2_nand2_1
       A to Y and B to Y at nom
     - ``make run``, ``besig validate``
   * - library
     - ``library_arcs``
     - every arc that the side files keep, 21 arcs of the eight cells at every corner
     - ``make library``, ``besig validate --library``

The CI list holds every arc of every pair that CI rebuilds, and the four arcs of sg13g2_xor2_1. The
library list holds all three arcs of sg13g2_ebufn_2. The disable arc runs every validation deck and
sample deck on its own holding testbench, where Z is held at half the supply and the delay ends on
the holding current, so its draw gate, tail runs and Monte Carlo have a three_state_disable class of
their own in the reports.

Each listed arc is checked at its table's largest slew and load and at the cell's reference point.
The validation does not read the nominal or sensitivity steps. It runs a pilot and a first measure
of both points, which becomes the fixed guess of every later run's time step and stop. It then
measures the nominal on that guess, so that a run with every source at zero reproduces it to the
last printed digit (review M2), and simulates the coefficients there itself with the library's
±5 mV step, so that CI can check sg13g2_xor2_1 without building its tables. It writes them to
``build/validate/sens/CORNER/CELL.json``, in the arc, state and edge layout of the sensitivity file
with one entry a point, and the Monte Carlo and the planted faults run on them without a build of
the cell. A three-state output is loaded with the index value less Z's off-state capacitance of the
output edge, which the validation measures itself.

``besig all`` runs the validation at every validation corner, on the library list with
``--library``. With ``--cells`` or ``--corners`` it runs only at the corners where one of its pairs
is listed. ``besig validate`` runs it where its stamp no longer holds.

Alpha-power fit
~~~~~~~~~~~~~~~

The drain current of sg13g2_lv_nmos (W 0.74 µm) and sg13g2_lv_pmos (W 1.12 µm), both L 0.13 µm,
is swept against Vgs at \|Vds\| = VDD in 121 operating points, from the deck ``iv_sweep.sp``. VT is
the gate voltage where the current reaches 100 nA × W/L, interpolated on log Id. α is the
least-squares slope of log Id against log(Vgs − VT) from VT + 0.2 V to VDD. Where VDD − VT is below
0.3 V, equation (3) is reported as not applicable, because the device is not in strong inversion.
That is the case for both devices at v0p6. A sweep whose current does not rise at every step is an
error.

Equation (3) is evaluated as printed in "Supply voltage and RTN in skewed ring oscillators",
Sec. II.D, Δτ/τ = 1 − (1 − ΔVT/(VDD − VT))^α. It agrees with the linear form to first order and
differs from the α-power delay ((1 − ΔVT/(VDD − VT))^−α − 1) at second order.

Device range
~~~~~~~~~~~~

For each listed cell the first listed arc is swept at the reference point on its falling output.
The device with the largest dτ/dVT there is shifted alone by ±1, 2, 5, 10, 20, 40, 80 and 160 mV,
one direct run a shift. The report plots the simulated Δτ/τ, equation (3) with the fitted α and VT
of the device's type, and k·ΔVT. The device range of each sign is the widest ΔVT from zero over
which k·ΔVT stays within 5% of the simulated change, with the error interpolated linearly between
sweep points. A range that ends below 1 mV is unresolved and one that holds to 160 mV is reported as
beyond the sweep. Neither becomes a number. The corner's device range is the smallest over the
listed cells and both signs. It sizes the study of sign patterns and nothing else.

Cell range
~~~~~~~~~~

A range read on one device does not bound a sum over ten (review V1). The cell range is read
instead along the stated distribution. Every device of the cell is shifted at once by the same
multiple of its own area-scaled median, so all shifts are positive and unequal. The multiples are
1, 2, 4 and so on to 1024 (``cell_multiples``), and one direct run a multiple is made for each
listed case, point and input edge. Equation (7) is applied to the delay and to the output slew of
each run, because the Monte Carlo holds the sigma of both. A sweep stops at the first multiple where
either leaves the bound of the draw gate, 5% of the direct shift or 2 ps, whichever is larger. Each
range is read where the error over that bound reaches 1, interpolated linearly between the two
multiples around it.

An arc's cell range is the least over its points, edges and the two tables. It is reported as a
multiple and as the shift of the device with the largest median, beside the stated 99.865th
percentile, which is exp(3.0 s) = 14.97 times the median. A sweep past the bound at its first
multiple is unresolved, and so is one whose first run gives no delay. An unresolved arc is a miss of
that arc alone and stops no other arc. A run without a delay later in the sweep ends the range at
the multiple before it. Because the 2 ps term is part of the bound, a direct shift that passes
through zero where coefficients of both signs cancel does not end the range (review L3).

Step study
~~~~~~~~~~

A shift is the difference of two runs, so the time step must resolve the shift and not only the
delay. At sg13g2_inv_1's largest point at 0.6 V a 0.3 mV increase on XP0 moves the 11.3 ns output
slew by −14.0 ps with the step capped at the slew over 28 and by −14.8 ps at the slew over 450
(review P1). Every run of the validation that is differenced against a nominal outside the
coefficient step therefore runs, with that nominal, at a cap set for its arc and corner: the
cell-range sweeps, the draw gate, the tail runs and the study of sign patterns, at both points.

At the largest point of each case and input edge, the draw of the 200 with the largest linear delay
shift in size runs at the cap of the expected output slew over 25 and at half of it. The change of
its delay shift and of its slew shift is the noise of one shift. The cap is halved until that noise
is within a tenth of the row's bound on both, 0.2 ps or 0.5% of the shift where that is larger, at
most four times (``step_halvings``). The cap found is the coarser of the pair that settles, so an arc
that settles at the first halving runs as before. The arc takes the finest cap of its cases and
edges. A run without a result, or a shift that still moves at the fourth halving, is a miss of the
arc with the caps and shifts tried.

The scale and the cap depend on each other, since the scale comes from the cell range and the range
from sweeps at the cap. The study runs first at scale 1, the sweeps run at the cap it finds and set
the scale, and the study runs again at that scale. The rounds end when the cap or the scale repeats,
because the runs are deterministic and a repeated cap gives the same sweeps and a repeated scale the
same study, and after four rounds (``step_rounds``) at most. Rounds that do not repeat are a miss.
An arc that misses runs the rest of its checks at the finest cap tried, the slew over 400.

The coefficients must be as precise as the direct runs they are compared with. Where the cap found
is finer than the corner's coefficient cap, the arc's coefficients at the largest point are run again
at that cap, and the linear sums of the study's draws from the library's coefficients and from these must
agree within a tenth of the bound of the direct shift, on delay and on slew. Where they do not, the
coefficients of the pair are not resolved at the library's cap and the arc is left out until its
pair is rebuilt at a finer coefficient cap (review T2). Where the coefficient cap is as fine as the
cap found, the two sets are the same runs.

The Monte Carlo samples run at the slew over 25 where the noise found there, added in quadrature to
the arc's sigma at its scale, moves the sigma by at most a tenth of the Monte Carlo bound, 1% or
0.1 ps, and at the arc's cap otherwise. The validation file records the study of each arc, with its
rounds, the shifts at each cap, the coefficient rows and the cap of the samples. A file without the
study of a listed arc, or with a garbled one, stops the liberty step with the arc named.

Validation scale
~~~~~~~~~~~~~~~~

The draw gate and the Monte Carlo use 200 draws of a standard normal value for each device, from
the fixed seed of ``[validate]``. A draw's shift is the scale times the device's median times
exp(s z). Each arc's validation scale is the largest power of two, never below 1, for which the
largest of these draws, as a multiple of its median, stays inside that arc's own cell range. The
draw gate, the tail runs and the Monte Carlo run each arc at its own scale, and the Liberty tables
use the stated distribution. An arc whose cell range the stated distribution already leaves runs
at 1, and a miss there is handled like any other (review L2).

The sigma of the linear sum at the scale is computed at each listed arc's largest slew and load
from the coefficients and the distribution's variance. Where it stays under 10 ps
(``sigma_target_ps``), the 1 ps floor of the Monte Carlo bound governs that point. ``besig
validate`` prints such a floor point and the report names it. A floor point is not a row of
``signoff/pending``, because it meets the specification's bound by its absolute term.

Draw gate
~~~~~~~~~

For each listed case, point and input edge, the linear delay shift of every draw at the arc's
validation scale is computed with equation (7). The two draws with the largest shift in size
(``draw_largest``) and 3% of the others (``draw_share``), spread evenly in draw order, are run
directly with every device shifted at once. These vectors are unseen. The coefficients come from
one-device steps of ±5 mV, the range from one ray, and no draw lies on that ray. Each chosen draw
gives a delay row and a slew row, and each row is held to 5% of the direct shift or 2 ps, whichever
is larger. A run with no result is a miss of both its rows.

A validation file without an arc's cell range, scale, draw rows or tail runs, or with a row that is
missing a value or holds one that is not a finite number where its run gave a result, stops the
liberty step of a listed cell.

Tail runs
~~~~~~~~~

At every listed case, point and input edge, three fixed direct runs are made at the arc's
validation scale. The dominant run shifts only the device with the largest share g_i² Var[ΔVT_i]
of the delay variance there, to the stated 99.865th percentile of its own distribution, 14.97 times
its median. The two percentile draws are draws of the 10⁶ fixed-seed tail draws behind the 3-sigma
tail, each device at its own drawn shift. They are the draws whose linear delay sums are of nearest
rank to the 99.865th and the 0.135th percentile, the ⌈0.99865·N⌉-th and ⌈0.00135·N⌉-th of the sums
in order, with ties broken by draw index. Both tails are run, because an arc whose coefficients have
both signs has an early tail that the dominant device does not reach. The shifts are multiplied by
the scale. Each run gives a delay row and a slew row, held like the draw gate to 5% of the direct
shift or 2 ps, and a run with no result is a miss of both.

A ray with every device at one multiple of its median, set so that its linear shift equals the
percentile, was used before and dropped. Where the coefficients cancel along it the multiple reached
46.9 and 49.4 (sg13g2_buf_8 A_X and sg13g2_xor2_1 B_X_nA at nom), past each arc's own cell range,
where the linear sum misses by construction (review W8).

Study of sign patterns
~~~~~~~~~~~~~~~~~~~~~~

The gate of the first validation stays in every run as a study beyond the stated distribution.
Every device is shifted at once by 0.7 times the corner's device range in four fixed patterns: all
weaker, all stronger, alternating from the first device, and its mirror. These vectors hold mixed
signs that RTN does not produce, and the report gives their size as multiples of each device's
99.865th percentile. One direct run a pattern, point and input edge is held to the same bound. A
row past it is a departure. It stands in ``signoff/pending`` as a ``departure:`` row with its error
and leaves the arc written, because the arc's tables are gated on the draws.

Misses
~~~~~~

An arc misses at a corner when its step study does not settle, when its coefficients are not
resolved at the library's cap, when its cell range is unresolved, or when one of its draw or tail
rows misses its bound. The liberty step leaves a missed arc out of the side file that it writes and gives the
reasons in ``CELL.left_out.json``. ``besig validate`` prints the ranges, the scale, the step study, draw
gate and tail runs of each arc, the floor points, the departures and the misses, and writes the report. What
a miss does then depends on the mode.

* With ``--library``, as ``make library`` runs it, a miss is printed and listed in the report, and
  the step goes on. A missed arc that is still in its side file in ``build/lib`` is left out there.
  The file is rewritten without the arc's timing group and the reason is recorded in
  ``CELL.left_out.json``. A cell with no arc left is left out whole.
* Without ``--library``, in CI and in the planted faults, a miss fails the step unless it is on
  record. A miss is on record when no committed side file in ``lib/`` holds the arc and
  ``signoff/pending`` lists it as ``arc:CELL/CORNER/ARC``.

In both modes an arc that misses must be absent from ``build/lib``, which holds the rebuilt side
files and the placed committed ones. Without ``--library`` a missed arc still there fails the step.

Monte Carlo
~~~~~~~~~~~

The Monte Carlo holds the sigma of the linear sum to the sigma of direct runs over the same 200
draws, each arc's samples at its own validation scale. Each sample is one deck a case, with every
device of the cell shifted by its own source. The deck computes each shift in a brace expression on
the source line,

.. code-block:: text

   scale * unit * exp(mu + ln(W_ref * L_ref / (W * L)) + s * z)

from the device's standard normal draw z, the parameters of ``[distribution]`` and the ``w`` and
``l`` of the device's own netlist line, so the area law in the deck does not come from
``besig/rtn.py``. The deck loops over the selected points of the case, both input edges at each.
The linear sum of the same sample uses besig's coefficients and ``besig/rtn.py`` on the same draw.
The two sigmas are paired, so their difference is model error and not sampling error.

A three-state output is loaded in the sample decks and in the off-grid read-back below as ``besig
direct`` loads it, with the index value less Z's off-state capacitance of the output edge. The
sample decks take that capacitance from the validation's measurement and the read-back from the
side file.

Each case, point, output edge and table (the delay and the transition) gives one row. The sigma of
the linear sum must lie within 10% of the direct sigma or 1 ps, whichever is larger
(``limit_pct``, ``limit_ps``). The rows are reported by arc class, the timing type and the Liberty
table. A row past its bound is a miss of its arc, which ``besig montecarlo`` handles as ``besig
validate`` does. The report gives for each row the standard error of the direct sigma and of the
paired difference, both by resampling the samples with replacement (``bootstrap``,
``bootstrap_seed``).

========== ================================= ==============================================
Selection  Corners and points                Arcs
========== ================================= ==============================================
sample     nom and v0p6, largest slew and    sg13g2_inv_1 A to Y, sg13g2_xor2_1 A to X with
           load (``[montecarlo]`` sample)    B low and with B high, and sg13g2_nand2_1
                                             A to Y and B to Y at nom only
library    every validation corner, both     the library list, ``library_arcs``
           points (``--library``)
========== ================================= ==============================================

The direct runs are kept in ``build/validate/samples/CORNER/CELL.json``, keyed by a hash of each
deck's text. A rerun runs only decks whose text changed, so a change to besig's area law or to its
coefficients reuses every direct run. A missing or truncated sample result is an error and never a
zero.

The step makes three more checks on the same arcs.

* The written ``ocv_sigma_*`` table of each selected arc is read back from its side file in
  ``build/lib``, multiplied by the arc's scale, and held with the same bound to the sigma formula,
  the largest among the arc's states. At the listed points the formula takes the validation's
  coefficients. At the centre of the table's last grid cell, off the grid in both axes, where the
  tables rest on interpolated coefficients and sigma is large, it takes coefficients that the step
  runs there with the library's ±5 mV step. A row past its bound is a miss of its arc. With
  ``--library`` the arc is left out of ``build/lib``, and without it the row fails the step.
* The mean shift, sigma and skewness formulas are held to 1% (``analytic_limit_pct``) against a
  second computation, in which each lognormal's central moments come from Gauss-Hermite quadrature
  with 80 nodes and are summed with the same g_i. A miss there fails the step in both modes.
* The same formulas are compared with the linear sum over 10⁶ draws of the stated distribution
  (``analytic_draws``), each to 1%. This comparison fails no step. The report gives the standard
  error of each drawn figure, from 100 equal batches of the draws, beside its error. The skewness
  comparison stands in ``signoff/pending`` as a listed miss.

The relative standard error of a 200-sample sigma, 1/√(2·199) = 5.0% for a normal variable, is
recomputed in ``tests/test_montecarlo.py``, and for the lognormal sums by resampling the committed
samples of ``tests/cases/montecarlo``.

``besig montecarlo --force`` runs the coefficients of the listed points again before the
comparison and takes the direct runs from their cache. The planted faults use it.

Findings
--------

``besig report`` writes the findings of its cell and corner pairs to ``reports/findings.md`` (or
``--findings``) beside the characterisation summary. It reads the nominal, sensitivity and sigma
files of each pair, the validation of each corner on the validation list and the Monte Carlo of
each selected corner, and the liberty step's list of arcs left out in ``build/lib``. A missing or garbled
file is an error that names it.

=================== ==================================================================
Finding             Definition
=================== ==================================================================
ranking             the written delay sigma over the written delay at the cell's reference
                    point, on the edge where it is larger, ranked at each corner; ties go
                    by cell name and then arc name
largest in table    the greatest sigma over delay over both delay tables where the delay is
                    positive, and its place
growth              the ratio at the lowest supply over that at the highest, per arc
dominant transistor the device with the largest share g_i² Var[ΔVT_i] of the sigma, in the
                    state whose sigma is written at the reference point
departures          arcs with a draw gate, tail run, sign-pattern study or Monte Carlo row
                    past half its bound, with the worst row
3-sigma tail        per cell and corner, the largest 99.865th percentile of the delay shift
                    over its arcs and states at the reference point, with mean + 3 sigma
=================== ==================================================================

The reference point is the third index of each kit axis. It is the same at every supply, so the
ranking does not drift to the slowest input and lightest load as the largest table value does
(review R12). An enable arc's delay goes through zero at slow input ramps, where the output moves
before the input's midpoint, and its largest ratio lies there. Each finding has an error histogram from the validation runs, written to
``build/report/findings_NAME.png``.

============ ===================================================================================
Histogram    Errors
============ ===================================================================================
ranking      Monte Carlo sigma of the linear sum against the direct sigma, delay tables, in %
dominant     k·ΔVT of the validation's swept device alone against its run, at the sweep points
             within the coefficient's ±5 mV step, in %
departures   every draw gate, tail run, study and Monte Carlo row's error over its bound
tails        each Monte Carlo draw's linear sum against its direct run, in direct sigmas
============ ===================================================================================

Library build and stamps
------------------------

``make library`` builds the seven combinational cells and sg13g2_ebufn_2 at the four corners and
copies the side files to ``lib/``. Two cell and corner pairs run at a time, each spread over all
workers, and each pair goes through nominal, sensitivity, sigma and liberty before the next starts.
Nominal points are sent to ngspice sixteen to a session, a number fixed so that a build splits its
work the same way on any machine.

``besig publish`` copies the side files of a library build to ``lib/`` and enters each pair it
publishes in the ledger ``reports/library.json``. An entry holds the pair's grids, run counts, the
commit its tables were made at, its three-state checks and what is left out, and it names the
``besig all`` invocations of the run log ``build/runs.jsonl`` that made it. The publish then renders
``reports/library.md`` from the whole ledger, so the report covers every pair of the library
whichever pairs a publish takes. With ``--cells`` or ``--corners`` it publishes part of a build and
keeps the entries of every other pair.

Yosys's ``abc -liberty`` reads one library, so ``besig publish`` also writes
``lib/CORNER/besig_CORNER.lib`` for each corner it touches, one library of every side file that
the corner holds once the publish is done. The side files share their header, which the merge
requires, and each cell's templates take the cell's name as a prefix, because two cells can carry
the same template name on different indices. The merge parses its result and fails unless it holds
exactly the cells and timing groups of the side files. A corner left without a side file loses its
merged library.

``besig publish --fold`` reads earlier reports of ``besig publish`` into the ledger in the order
given, a later report replacing the pairs of an earlier one, and needs no build folder. Their pairs
name the report they came from. A report that does not parse is an error that names its file and
line, and then nothing is written.

The nominal, sensitivity and sigma outputs carry a stamp, the hash of

* the step's module, every package module it imports and the deck templates,
* every file the step reads: the previous step's outputs, the kit's cell and header files, the
  model library with the files it includes, the kit's ``.spiceinit`` with the OSDI binaries it
  loads, the ngspice program, and the corner's slew target,
* every configuration section the step reads.

A rerun skips a pair whose stamp holds and redoes every other, so a stopped build resumes where it
stopped and a change of code or input never leaves a stale table. The source is hashed once a
process, so an edit made while a build runs cannot stamp a step with code that did not run.
