# besig

besig measures how exposed each timing arc of the IHP sg13g2_stdcell library is to per-transistor
threshold shifts such as random telegraph noise, and writes that exposure as Liberty variation
(LVF) tables that OpenSTA reads. For every transistor of every arc it simulates the coefficient
k = (Δτ/τ)/ΔVT with a small source in series with the gate, sums the shifts linearly, and turns a
lognormal ΔVT distribution scaled to each device's gate area into mean shift, sigma and skewness
tables. Every number comes from besig's own ngspice runs on the kit's cell netlists and models.

The method is described in [doc/method.rst](doc/method.rst) and the review of its design in
[doc/design_review.rst](doc/design_review.rst).

## Set-up and use

besig needs Python 3.11 or later, ngspice with the kit's OSDI models, OpenSTA (`sta`), Yosys, the
`signoff` command and the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`). Two commands do
all the set-up on a fresh machine. Each makes a virtual environment in `build/venv` with the
`python3` that PATH gives, which is Python 3.11.7 on the CI machine, and installs besig with its
Python packages into it, again whenever a file of the package changes. `make PYTHON=python3.13 run`
takes another Python.

| Command | Does |
|---|---|
| `make run` | builds the CI sample of config/besig.toml (`[run.sample]`: sg13g2_inv_1 at all four corners and sg13g2_nand2_1 at nom) into `build/lib/`, places the committed side files of the other library pairs beside it, times the written tables of sg13g2_ebufn_2 with `besig direct`, checks the linear sum on the CI validation list with `besig validate`, holds its sigma to the Monte Carlo with `besig montecarlo`, and writes the characterisation summary and the findings of the sample to `build/report/` with `besig report` |
| `make test` | runs the test suite, `python -m pytest -q` |

In a CI run of commit 46f8905 on a fresh clone with an empty `HOME`, held to 2 cores of this
machine, the tests took 85 s, `make run` took 747 s and 48,839 transient runs, and the whole of
`.ci/run` took 950 s. Before the short stop and the sessions of several points, at commit 788e81e,
the same run took 105 s, 1,048 s and 48,581 runs, and 1,271 s in all. `.ci/run`
prints these figures of its own run.

The whole library, eight cells at four corners, is built by `make library`. It finds each corner's
slew target, characterises every cell and corner of `[library]`, validates the library's list of
arcs with `besig validate --library` into [reports/linearity.md](reports/linearity.md), runs the
Monte Carlo on that list at every corner into [reports/montecarlo.md](reports/montecarlo.md),
writes the findings of the library into [reports/findings.md](reports/findings.md), copies the side
files to `lib/`, enters them in the ledger [reports/library.json](reports/library.json) and writes
[reports/library.md](reports/library.md), the report of the whole published library. An arc that
misses the validation or the Monte Carlo is listed in its report and left out of its side file, and
the build goes on. It takes close to three hours on eight cores, and a build that is stopped
resumes where it stopped.

The committed side files and every report under `reports/` come from one `make library` at
commit 7f22378, with 7 workers. The machine has 8 cores. For part of the run the build was held to
cores 1 to 7, and for 20 minutes to cores 2 to 7, while the runner benchmark and a CI measurement
used the others. `besig all --library` took 9,550 s of wall time and 1,129,386 transient runs, of
which the validation took 26,780 runs and the Monte Carlo 83,085. The Monte Carlo's read-back took
3,176 runs more, and the whole of `make library` took 163 minutes. The 32 cell and corner steps
took 1,019,521 runs. sg13g2_mux2_1 was the largest pair, with 46,731 to 71,157 runs and 1,242 s to
2,154 s of steps at each corner, against 2,334 s to 4,965 s in the build at 5cc2cc5.

The validation and the Monte Carlo gates of the library's list are those of the validation at
be45862, figure for figure, because the runner gives the same digits as before. The read-back of
the written sigma tables now covers the rebuilt pairs, and every row of it is within. Six listed
arcs miss. The
coefficient check leaves out sg13g2_a21oi_1 B1_Y, sg13g2_nor3_1 A_Y, sg13g2_buf_8 A_X and
sg13g2_ebufn_2 A_Z at v0p6, where the library's coefficients at the slew over 25 and those at the
studied cap give linear sums of the study's draws more than a tenth of the bound apart.
sg13g2_a21oi_1 A2_Y at v0p8 misses a draw, and sg13g2_inv_1 A_Y at v0p6 misses its tail runs at
scale 4. Every other arc of the eight cells is written at all four corners, 78 arcs of 84. lib/
therefore holds no sg13g2_inv_1 and sg13g2_buf_8 at v0p6, and each arc left out stands in
signoff/pending with its error.

| Corner | Arcs written | Left out |
|---|---|---|
| nom | 21 of 21 | none |
| v1p0 | 21 of 21 | none |
| v0p8 | 20 of 21 | sg13g2_a21oi_1 A2_Y |
| v0p6 | 16 of 21 | sg13g2_inv_1 A_Y, sg13g2_a21oi_1 B1_Y, sg13g2_nor3_1 A_Y, sg13g2_buf_8 A_X, sg13g2_ebufn_2 A_Z |

`besig` runs one step or all of them, on the CI sample, on the library (`--library`) or on
`--cells` and `--corners`. Two cell and corner pairs are worked on at a time, each spread over all
workers. The nominal and sensitivity steps print one line when a refinement round starts, with its
count of points, and one at each tenth of the round's points done, so a long step shows how far it
has come. `besig STEP -h` lists the flags that a step takes, and a flag that it does not take is
refused.

| Flag | Takes |
|---|---|
| `--config FILE` | the configuration, by default `config/besig.toml`. The build folder (its `build` key), `lib/` and `reports/` are taken from the working directory with or without the flag |
| `--cells CELL ...` | the cells to work on, each a subcircuit of the kit's netlist. `validate` takes cells of the validation list in use, `montecarlo` cells of its selection, and `publish` and `place` cells of `[library]` |
| `--corners CORNER ...` | the corners to work on, each a `[[corner]]` of the configuration, with the same limits as `--cells` |
| `--library` | the cells and corners of `[library]` instead of the CI sample. `all`, `validate` and `montecarlo` take the library's list of arcs (`library_arcs` of `[validate]`) instead of the CI list, and `validate` and `montecarlo` list a miss and leave its arc out of `build/lib/` instead of failing |
| `--workers N` | the number of parallel ngspice runs, at least 1; the default is the environment variable `BESIG_WORKERS` where it is set and otherwise the number of cores available |

A name that the step cannot take is an error before any run. The configuration is read and
checked whole before any step starts, for each key's kind, unit-free numbers and the corner list.
An error names the file and the key path with the corner, and nothing is written.

Every output is written to a temporary file in its own folder and renamed into place, so a stop
leaves each file whole, old or new. Ctrl-C stops every ngspice run at once and ends with one line
that says how many cell and corner steps finished. Their outputs are kept, and a rerun resumes from
them. Each finished invocation appends one line to the run log `build/runs.jsonl`, which
`besig publish` reads and whose garbled line it names by number.

| Subcommand | Reads | Writes |
|---|---|---|
| `besig kit` | the kit's netlist and shipped Liberty | `build/kit/` |
| `besig target` | `build/kit/` | each corner's slew index extension in `lib/CORNER/slew_target.json` |
| `besig nominal` | `build/kit/`, `lib/CORNER/slew_target.json` | delay, slew and pin capacitance in `build/char/CORNER/CELL.json` |
| `besig sensitivity` | `build/kit/`, `build/char/` | dτ/dVT and dslew/dVT in `build/sens/CORNER/CELL.json` |
| `besig sigma` | `build/char/`, `build/sens/` | variation tables and tails in `build/var/CORNER/CELL.json` |
| `besig validate` | `build/kit/`, `lib/CORNER/slew_target.json`, `build/lib/`, and for misses on record the committed side files in `lib/` and `signoff/pending` | α and VT fits, device and cell ranges, the step study with the time step cap of each arc, the validation scale of each arc, the draw gate, the tail runs and the sign-pattern study of the CI list (`arcs` of `[validate]`) in `build/validate/CORNER.json`, the listed points' coefficients in `build/validate/sens/`, the report `build/report/linearity.md` (or `--report`) with its plots, and an error on a miss that is not on record or on an arc that misses and is still in `build/lib/`. `--library` runs the library's list (`library_arcs`), lists each miss, leaves its arc out of the side file in `build/lib/` with the reason in `CELL.left_out.json`, and does not fail on a miss |
| `besig montecarlo` | `build/validate/`, `build/kit/`, `build/lib/`, and for misses on record the committed side files in `lib/` and `signoff/pending` | the sigma of 200 fixed-seed sample decks a listed case, each arc at its own validation scale and sample cap, against the linear sum of the same draws in `build/validate/montecarlo/CORNER.json`, the direct runs in `build/validate/samples/`, the written sigma tables read back, the moment formulas against quadrature and 10⁶ draws, the report `build/report/montecarlo.md` (or `--report`) with its plots, and an error on a miss that is not on record or on a formula that misses its quadrature. `--library` runs the library's list at every corner and both points and leaves an arc that misses out of `build/lib/` instead of failing, and `--force` runs the listed points' coefficients again |
| `besig liberty` | `build/kit/`, `build/char/`, `build/var/`, and for cells of the validation list in use `build/validate/CORNER.json` and, at the corners of the Monte Carlo selection, `build/validate/montecarlo/CORNER.json` | `build/lib/CORNER/CELL.lib`, or `CELL.left_out.json` with the reasons |
| `besig all` | | kit, then nominal, sensitivity and sigma for each pair and the validation and Monte Carlo at each corner that a listed cell reaches, then liberty for each pair |
| `besig report` | `build/char/`, `build/sens/`, `build/var/`, `build/validate/`, `build/lib/` | `reports/characterisation.md` (or `--output`), and the findings in `reports/findings.md` (or `--findings`) with their error histograms in `build/report/`: arcs ranked by sigma over delay at the reference point, the dominant transistor of each, the departures of the linear sum and the 3-sigma tail of each cell and corner |
| `besig publish` | `build/lib/`, `build/char/`, `build/sens/`, `build/runs.jsonl`, `reports/library.json` | `lib/CORNER/CELL.lib` and the ledger entries of the pairs it publishes, all of the library's pairs or those of `--cells` and `--corners`, the merged library `lib/CORNER/besig_CORNER.lib` of each corner it touches, and `reports/library.md` from the whole ledger. With `--fold REPORT ...` it reads earlier reports of `besig publish` into the ledger instead, in the order given, and needs no build folder. With `--validated` it republishes only the pairs whose committed side file `besig validate --library` or `besig montecarlo --library` cut down in `build/lib/`, after checking that each is the committed file without the missed arcs' timing groups; the ledger keeps the run that made the tables and adds the arcs left out with their reasons |
| `besig place` | `lib/` | the committed side files of library pairs outside the sample, in `build/lib/` |
| `besig direct` | `build/lib/`, `build/kit/` | direct runs of the written tables of three-state cells, the disable arc's on its holding testbench, in `build/direct/CORNER/CELL.json`, and an error on a miss |

Each nominal, sensitivity, sigma, validation and Monte Carlo output carries a stamp: a hash of the step's source modules
and deck templates, of every file the step read (the previous step's outputs, the kit's files, the
model library with its includes, the kit's `.spiceinit` with the OSDI binaries it loads, the ngspice
program, the slew target) and of the settings it used.
A rerun skips a pair whose stamp still holds and redoes every other.

A missing or garbled input stops a step with an error that names the file, and a failed ngspice
run or measure is an error, never a value.

## Sign-off

The project's sign-off is the `signoff` command, a tool that besig needs on the machine. From the
project's root:

    signoff run signoff/besig.toml

It reads the side files under `build/lib/`, simulates their delay and slew tables again on and off
the grid, compares them with the kit's tables at nom, and checks that OpenSTA and Yosys read them.
Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed stands in [signoff/pending](signoff/pending), the one list of what is not
met or not built yet, with its reason. No release is cut while that list holds a row.

sg13g2_ebufn_2 is in the command's cell list, but its side files are not among the files it reads.
The command loads Z with the table's index value, whereas OpenSTA adds Z's own capacitance to the
net before it looks a table up, so besig indexes Z by the total net capacitance as the kit does.
`besig direct` runs the written A to Z, enable and disable tables of ebufn_2 at the reference point
and between grid points with that load, the disable arc on its holding testbench, within 5% or 2 ps,
and fails CI on a miss. It names a disable arc that a side file leaves out, and passes over a corner
whose ebufn_2 side file is left out whole when every arc of it stands in signoff/pending. The row of
signoff/pending that holds ebufn_2 open begins with `tool:`. In place of the command's reference
check, `besig direct` holds the disable arc of the nom side file to the kit's own
three_state_disable tables, the median error of each edge over the kit's grid within 25%, and prints
the same comparison of the A to Z and enable arcs beside it (doc/method.rst, Three-state outputs).

The three planted faults of the specification are patches under `tests/faults/`, each a
`[[fault]]` entry of signoff/besig.toml. The command applies one to a copy of the project and its
build and runs `besig montecarlo --force --corners v0p6` there, which must print
`Monte Carlo gate missed`. doc/design_review.rst gives where each one trips.

## Continuous integration

`.ci/run` runs `make test`, `make run` (with `besig direct`) and `signoff run signoff/besig.toml`,
and prints `signoff/pending`. It passes with an empty `HOME`. CI characterises sg13g2_inv_1 at nom, v1p0,
v0p8 and v0p6 and sg13g2_nand2_1 at nom afresh on every landing, on the committed slew targets.
The side files of the other six cells at every corner, sg13g2_nor3_1 among them, and of
sg13g2_nand2_1 at the three lower corners, are placed as committed, and sign-off judges them all
but sg13g2_ebufn_2's, which `besig direct` times. `besig place` prints one line a pair that says
which it is, and the `[[rebuilt]]` entries of signoff/besig.toml hold the committed sample files to
the rebuilt ones.

The CI validation list, `arcs` of `[validate]`, holds sg13g2_inv_1 A to Y and the four arcs of
sg13g2_xor2_1 at all four corners and sg13g2_nand2_1 A to Y and B to Y at nom, so CI validates
every arc of every pair that it rebuilds. The Monte Carlo runs in CI on sg13g2_inv_1 A to Y and the
two A arcs of sg13g2_xor2_1 at nom and v0p6, and on sg13g2_nand2_1 A to Y and B to Y at nom, each
at its largest slew and load (`sample` of `[montecarlo]`). A miss of either fails CI unless it is on
record, which it is when the committed side file in `lib/` already leaves the arc out and
signoff/pending lists it as `arc:CELL/CORNER/ARC`. An arc that misses must be absent from
`build/lib/`. `besig report` then writes the findings of the sample to `build/report/findings.md`.

## Benchmarks

The benchmarks run in the virtual environment from the `benchmarks/` folder and are not part of the
tests.

| Command | Prints |
|---|---|
| `python sensitivity_cost.py` | the ngspice runs and core-seconds that one LVF table point costs with the sensitivity method and with a 200-sample Monte Carlo of the same point, on sg13g2_xor2_1 A to X at nom and v0p6, at the reference point and at the largest slew and load |
| `python runner_cost.py` | the seconds per sensitivity point and the core-milliseconds per transient run of the runner before and after the short stop and the sessions of several points, side by side on the same workers, for the nominal table on the kit's grid and the coefficients at the nine points that the first, reference and last index of each axis make, on sg13g2_nor3_1 and sg13g2_mux2_1 at nom and v0p6, and the largest change of any nominal delay or slew, coefficient and sigma; `--cells`, `--corners` and `--workers` choose what runs |
| `python time_step_cap.py` | the error of the delay and slew coefficients at the step caps of the output slew over 25, 50, 100 and 200 against a run at `reltol=1e-6` and the slew over 800, for sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor3_1 at each corner's largest point and reference point and at all five points of nom, and the coarsest cap that holds every coefficient within 1% at each corner; `--cells` and `--corners` choose what runs |

The coefficient runs cap their time step at the expected output slew over `points_per_slew` of
`[sensitivity]`, a number for each corner. The benchmark measured every combinational arc of
sg13g2_inv_1, sg13g2_nand2_1 and sg13g2_nor3_1 in its first side state, in a run at commit 1f1aaab
that took 738 s in three processes, one a cell. The delay coefficients were
within 0.87% of the tight run at the slew over 25 at every corner. The slew coefficients are compared
in two ways, on the scale of the larger of the delay and slew vectors as the sensitivity grid's check
does, and on the slew vector alone, which is near zero where the input ramp sets the output slew.

| Corner | Slew error at 25, scaled | at 50, scaled | at 25, slew vector alone | at 50, slew vector alone | Cap |
|---|---|---|---|---|---|
| nom | 2.83% | 0.69% | 87.6% | 13.7% | 50 |
| v1p0 | 1.74% | 0.38% | 61.5% | 19.2% | 50 |
| v0p8 | 0.98% | 0.23% | 2.42% | 0.42% | 50 |
| v0p6 | 0.85% | 0.16% | 0.97% | 0.18% | 25 |

nom and v1p0 take the slew over 50, where the scaled error is within 1%. The errors of the slew vector
alone that stay large there lie at slow light points of vectors near zero, where ngspice's six printed
digits alone move a coefficient by up to 2.6% of its vector. v0p8 takes 50 as well, because the slew
vector alone misses 1% at 25 and the validation's coefficient check of sg13g2_inv_1 A_Y at v0p8 missed
at 25 (0.243 ps apart of 0.200 ps allowed) and met it at 50. Every side file in lib/ was built at
these caps.

A run stops half its expected delay plus slew past the slew's last threshold, never before 101
steps, with the step cap given to ngspice as its largest step, and a sensitivity session holds up
to four points of one arc state (doc/method.rst, Testbenches). The runner benchmark ran the runner
before this change and after it side by side at commit 49ed466, on one worker held to one core,
over the nominal table on the kit's 7 by 7 grid and the coefficients at nine points of every arc
state. It took 939 s before and 541 s after, 1.74 times less. Every nominal delay and slew, every
coefficient and every sigma came out with the same six printed digits, so the largest change of
each was zero against a tenth of its bound (0.5% or 0.2 ps, and 0.1% of the coefficient vector).

| Cell | Corner | Seconds per sensitivity point, before | after | Ratio | Core-ms per coefficient run, before | after | Core-ms per nominal run, before | after | Reruns at the full stop |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_nor3_1 | nom | 1.432 | 0.754 | 1.90 | 54.5 | 28.7 | 40.5 | 27.6 | 0 |
| sg13g2_nor3_1 | v0p6 | 0.597 | 0.375 | 1.59 | 22.7 | 14.2 | 27.1 | 22.2 | 3 |
| sg13g2_mux2_1 | nom | 10.834 | 6.006 | 1.80 | 216.0 | 119.6 | 83.1 | 52.8 | 0 |
| sg13g2_mux2_1 | v0p6 | 3.505 | 2.144 | 1.64 | 69.7 | 42.5 | 67.5 | 39.5 | 0 |

The nominal runs of sg13g2_nor3_1 at v0p6 gain least. Their cap of the slew over 25 puts 101 steps
at four expected slews, and the full stop is only the ramp and three delays longer.

## Outputs

| Path | Contents |
|---|---|
| `lib/CORNER/CELL.lib` | the committed library, one Liberty library per cell and corner, `besig_CELL_CORNER`, with the nominal, ocv_sigma and moment tables |
| `lib/CORNER/besig_CORNER.lib` | one library `besig_CORNER` of every side file of the corner, generated by `besig publish`, for tools that take one Liberty file, such as Yosys's `abc -liberty` |
| `lib/CORNER/slew_target.json` | the corner's slew index extension, generated by `besig target` |
| `reports/library.json` | the ledger of the published library, generated by `besig publish`, with one entry per cell and corner (grids, run counts, commit, three-state checks and what is left out) and the invocations that made them |
| `reports/library.md` | the report of the whole published library from the ledger, with every invocation that made a published pair and each pair's commit and run |
| `build/lib/CORNER/CELL.lib` | side files of the last `besig all` |
| `build/var/CORNER/CELL.json` | mean shift, sigma and skewness tables, and the 99.865th percentile of the delay shift at the reference point |
| `reports/characterisation.md` | grid sizes, refinement residuals, run counts and reference-point figures of the library build that the findings read |
| `reports/findings.md` | the ranking, dominant transistors, departures and 3-sigma tails of the eight library cells at four corners, from `besig report --library` on the library build that it names |
| `reports/linearity.md` | α and VT, the device range of each corner and sign, the cell range of each listed arc beside the stated 99.865th percentile, the step study with the cap found for each arc, the validation scale of each arc, the draw gate, the tail runs, the sigma at each listed largest point with the floor points, and the study of sign patterns with its departures, from `besig validate --library --report reports/linearity.md` at the commit it names |
| `reports/montecarlo.md` | the Monte Carlo of the library's list of arcs at four corners and both points, with the written tables read back, the analytic figures against quadrature and 10⁶ draws, and the standard errors, from `besig montecarlo --library` at the commit it names |
| `build/report/` | the plots of the three curves per cell and corner, the histograms of the draw gate's, the tail runs' and the study's errors over their bound, one histogram of the Monte Carlo's errors per arc class, and one error histogram per finding |
