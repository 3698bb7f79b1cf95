# DACRES

DACRES sizes redundant current-steering DAC cores on the 3.3 V devices of IHP SG13G2, and proves the
sizing on a real block: a 10-bit core with a 1 mA full scale, made of k PMOS current sources with
sub-binary ratios, a start-up self-measurement of their weights and a digital pre-correction. The
method is the one of "Concepts for Smart AD and DA Converters", chapters 4 and 5. The weights hold
at the temperature at which they were measured: the linearity row is met with the self-measurement
run at the temperature of use, and weights measured at 27 C or at -40 C and held at 125 C fail it,
so the self-measurement must be run again once the temperature has moved (note Self-measurement,
pre-correction and the linearity yield).

The product is the Python package `dacres` and the circuit views it generates: xschem schematics,
Magic layouts built from Tcl scripts, and ngspice benches. Everything it builds goes into `build/`.

## Set-up

```
make test
make
```

On a fresh clone these two commands do all the set-up, in either order. The first of them creates
the venv `.venv` with `python3` (3.11 or newer) and installs the package with its test extras into
it: numpy, scipy, jinja2, matplotlib and PyYAML for the package and pytest for the tests, all from
PyPI.
The venv is installed again whenever `pyproject.toml` is newer than its stamp `.venv/dacres.stamp`.
`make test` then runs the tests and `make` runs the main job.

`BASE_PYTHON=...` names another Python to create the venv with. `PYTHON=...` on the command line
runs that interpreter as it is, with no venv step, so it must already have the packages. A Python
without its venv module stops with a message that names the package to install (`python3-venv` on
Debian and Ubuntu).

The flow also needs these tools on PATH, and the IHP SG13G2 kit under `$PDK_ROOT` (default
`/opt/pdk`): ngspice 45, xschem, Magic 8.3, KLayout and netgen. The Makefile sets `PDK=ihp-sg13g2`.
Sign-off needs the `signoff` command (see below).

## Sign-off

Sign-off is the `signoff` command, a tool the project needs but does not hold. Its configuration is
`signoff/dac10.toml`, which includes the locked specification `signoff/dac10.limits.toml`:

```
make signoff        # signoff run signoff/dac10.toml
```

Only a run whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that
everything that failed is listed in `signoff/pending`, which names every row, cell and fault not yet
built, with its reason.

## CI

`bash .ci/run` on a fresh clone runs `make test`, then make's stages one by one and `make` for the
rest, then `signoff run signoff/dac10.toml`, and prints `signoff/pending`. Each step prints its
wall and processor time as a line starting `ci:`; the design note Cost of the flow holds the
measured runs against the budget of each stage.

## Make targets

| Target | Does |
|---|---|
| `make` | gm/ID tables, mismatch fit, sizing and its checks, views, netlists, layouts, the gradient study and the characterisation |
| `make test` | the tests (pytest) in two workers, each every second test, so that both cores of a 2-core machine are busy; the second worker's report follows the first's (also in `build/test/worker1.log`), with the reason of every expected failure |
| `make venv` | only the venv `.venv` with the package and its test extras |
| `make tables` | gm/ID tables of `sg13_hv_nmos` and `sg13_hv_pmos` at the five locked corners into `build/tables/`, their check against direct operating points on the grid and between its lengths (`build/tables/check.txt`) and plots into `build/plots/` |
| `make mismatch` | mismatch coefficients of both devices fitted from the kit's Monte Carlo at tt into `build/mismatch.json`, their check against the kit's own parameters and a geometry left out of the fit (`build/mismatch/check.txt`) and a plot into `build/plots/` |
| `make size` | the sized core from `design/dac10.yaml`, the tables and the fit into `build/design/dac10.json`: the source array with each stack's spread from its devices' weights and k the least count whose behavioural linearity yield (self-measurement and pre-correction over 10,000 draws) holds, the cascode, the switch and the bias, with the predicted full-scale current, Rout, noise, compliance, spreads and linearity yield at every corner, a report with the cost of each stage, the table of designs for k = 11 to 16 and four plots into `build/plots/` |
| `make size-checks` | the checks of the chosen design into `build/design/checks/`: the kit's Monte Carlo of its sources' spread, of two of its stacks (2000 each, against the spread from their devices' weights) and of its reference, and its unit cell in ngspice at every corner, against the predictions; `build/design/checks.txt` is written only when every check passes |
| `make design` | copies the design file into `design/dac10.json`, where it is committed, once its checks pass |
| `make views` | from the design file `design/dac10.json` into `build/views/`: the schematics of the unit cell, the switch pair, the source array `dac10_csa` and the core `dac10_core`, the symbols of the last two, the layout parameters, the placement of the source array (`placement.tcl`, and `placement.txt` as a map) and the five benches (mc, fullscale, rout, noise, compliance) |
| `make schematics` | copies the generated schematics and symbols into `xschem/` and the benches into `benches/`, where they are committed |
| `make netlists` | SPICE netlists of the schematics into `build/xschem/` (xschem with the kit's xschemrc) |
| `make layout` | GDS and .mag of the unit cell, the switch pair, the source array `dac10_csa` and the core `dac10_core` into `build/gds/` and `build/mag/` (Magic in batch), the array from the placement that `make views` writes |
| `make gradients` | the ratio error of every source under linear and quadratic gradients of 1% across the array, for the array's placement and a row-by-row one, against the sizer's eps_sys, into `build/gradients/`, with plots of the errors and of both placements in `build/plots/` |
| `make char` | unit current, sub-unit ratios and switch drop at the five locked corners into `build/char/` |
| `make mc RUNS=N SEED=S` | the mc bench on the core's schematic (or on the extracted core with `MC_NETLIST=build/extracted/dac10_core.spice`) over the kit's mismatch, N runs from seed S (default 40 from 1) at tt, ss_hot and ff_cold (`CORNERS=...`), with the same figures as signoff, the spread of every source, the leakage taken out of every source, each run's Newton iterations and CPU-s (reading the netlist and solving apart) and every run that fell back to ngspice's gmin or source stepping, into `build/mc/`, and a plot of the spreads into `build/plots/mc_spread.png` |
| `make superposition` | every code of the pre-correction of one sample (tt, seed 1) at transistor level against the sum of its per-source currents, within 0.01 LSB, into `build/superposition/` |
| `make benches` | the fullscale, rout, noise and compliance benches on the core's schematic at the five locked corners against the sizer's predictions, and their second checks at tt (Rout against a 1 Hz small-signal run, noise against the sum of the device contributions), into `build/benches/`, with a plot of the compliance sweeps in `build/plots/compliance.png` |
| `make postlayout` | signoff's extraction of `dac10_core` with parasitics "rc" into `build/extracted/`, and the mc bench without mismatch on it and on the schematic at the five locked corners: each source's current against the schematic's and the sizer's, and the change of every redundancy against its share of the systematic margin eps_sys, into `build/postlayout/`; it fails where a change exceeds that share |
| `make signoff` | the sign-off run |

## Folders

| Folder | Holds |
|---|---|
| `dacres/` | the package: ngspice runner, corners, gm/ID tables, mismatch fit, the sizer (`dacres/sizer/`, one module a step: `settings`, `unit`, `ratios`, `search`, `stacks`, `behavioural`, `design_file`, `checks`, `commands`), self-measurement and pre-correction model, INL and DNL, design file reader, placement of the source array, view and bench generators, the mc bench's post script, the own runs of the benches and their second checks, characterisation |
| `design/` | `dac10.yaml` (sizer settings) and `dac10.json` (the sized design, generated and committed) |
| `xschem/` | the unit cell's and the switch pair's symbols, and the generated schematics and symbols |
| `benches/` | the mc bench and the four full-scale benches, generated from the design file |
| `layout/` | Magic Tcl that draws the cells, the source array and the core |
| `signoff/` | `dac10.toml`, the copy of the locked limits, and `pending` |
| `tests/` | pytest; `tests/cases/` holds inputs that the project writes, `tests/fixtures/` data taken from the references and `tests/faults/` deliberate test bugs as patches |
| `doc/` | design notes, the design-review table and the cost of the flow (note Cost of the flow) |
