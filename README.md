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

besig needs Python 3.11, ngspice with the kit's OSDI models, OpenSTA (`sta`), Yosys, the
`signoff` command and the ihp-sg13g2 kit under `$PDK_ROOT` (default `/opt/pdk`). Two commands do
all the set-up on a fresh machine. Each makes a virtual environment in `build/venv` and installs
besig with its Python packages into it.

| Command | Does |
|---|---|
| `make run` | builds the default set of config/besig.toml (cells and corners under `[run]`) into `build/` |
| `make test` | runs the test suite, `python -m pytest -q` |

`besig` runs one step or all of them, on the default set or on `--cells` and `--corners`.
`--workers N` sets the number of parallel ngspice runs; the default is the number of cores
available.

| Subcommand | Reads | Writes |
|---|---|---|
| `besig kit` | the kit's netlist and shipped Liberty | `build/kit/` |
| `besig nominal` | `build/kit/` | delay, slew and pin capacitance in `build/char/CORNER/CELL.json` |
| `besig sensitivity` | `build/kit/`, `build/char/` | dτ/dVT and dslew/dVT in `build/sens/CORNER/CELL.json` |
| `besig sigma` | `build/char/`, `build/sens/` | variation tables and tails in `build/var/CORNER/CELL.json` |
| `besig liberty` | `build/kit/`, `build/char/`, `build/var/` | `build/lib/CORNER/CELL.lib` |
| `besig report` | `build/char/`, `build/sens/`, `build/var/` | `reports/characterisation.md` |
| `besig all` | | every step above except `report`, in order |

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

## Continuous integration

`.ci/run` runs `make test`, `make run` and `signoff run signoff/besig.toml`, and prints
`signoff/pending`. It passes with an empty `HOME`. CI characterises sg13g2_inv_1 and
sg13g2_nor3_1 at the nominal corner (1.2 V) afresh on every landing; the other cells and corners
are not built yet and stand in the pending list.

## Outputs

| Path | Contents |
|---|---|
| `build/lib/CORNER/CELL.lib` | one Liberty library per cell and corner, `besig_CELL_CORNER`, with the nominal, ocv_sigma and moment tables |
| `build/var/CORNER/CELL.json` | mean shift, sigma and skewness tables, and the 99.865th percentile of the delay shift at the reference point |
| `reports/characterisation.md` | grid sizes, refinement residuals, run counts and reference-point figures of the committed run |
