PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

# PYTHON ENVIRONMENT
# The package and its test extras are installed into .venv, and again whenever
# pyproject.toml is newer than the stamp. PYTHON=... on the command line is
# used as it is, with no venv step.
BASE_PYTHON ?= python3
VENV := .venv
ifeq ($(origin PYTHON),command line)
VENV_STAMP :=
else
PYTHON := $(VENV)/bin/python
VENV_STAMP := $(VENV)/dacres.stamp
endif
VENV_MISSING = echo "make: $(BASE_PYTHON) has no working venv module; install the package python3-venv \
(python3.$$($(BASE_PYTHON) -c 'import sys; print(sys.version_info[1])')-venv for this Python on Debian and Ubuntu) \
or name another Python with BASE_PYTHON=..." >&2
DACRES := $(PYTHON) -m dacres
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := dac10_unit dac10_switch
SCHEMATICS := $(CELLS) dac10_csa dac10_core
SYMBOLS := dac10_csa dac10_core
DESIGN := design/dac10.json
TEMPLATES := $(wildcard dacres/templates/*.j2)
SIZER := $(wildcard dacres/sizer/*.py)
BENCHES := mc fullscale rout noise compliance

.PHONY: all venv tables mismatch size size-checks design views schematics netlists layout gradients char mc superposition benches postlayout test signoff clean

all: tables mismatch size size-checks views netlists layout gradients char

venv: $(VENV_STAMP)

$(VENV)/dacres.stamp: pyproject.toml
	@command -v $(BASE_PYTHON) >/dev/null 2>&1 \
		|| { echo "make: $(BASE_PYTHON) is not found; name a Python 3.11 or newer with BASE_PYTHON=..." >&2; exit 1; }
	@$(BASE_PYTHON) -c 'import sys; sys.exit(sys.version_info < (3, 11))' \
		|| { echo "make: $(BASE_PYTHON) is not Python 3.11 or newer, which dacres needs; name another with BASE_PYTHON=..." >&2; exit 1; }
	@$(BASE_PYTHON) -c 'import venv, ensurepip' 2>/dev/null || { $(VENV_MISSING); exit 1; }
	$(BASE_PYTHON) -m venv $(VENV) || { rm -rf $(VENV); $(VENV_MISSING); exit 1; }
	$(VENV)/bin/python -m pip install --disable-pip-version-check -e '.[test]' \
		|| { echo "make: pip could not install dacres and its test extras (numpy, scipy, jinja2, matplotlib, PyYAML and pytest from PyPI) into $(VENV)" >&2; exit 1; }
	@touch $@

# GM/ID TABLES
# Both hv devices at every locked corner, checked against direct operating points; the
# tables are written only when the check passes.
TABLES := build/tables/sg13_hv_nmos.npz build/tables/sg13_hv_pmos.npz

tables: $(TABLES)

$(TABLES) &: signoff/dac10.limits.toml dacres/gmid.py dacres/plots.py dacres/spice.py \
		dacres/templates/gmid_sweep.sp.j2 dacres/templates/gmid_check.sp.j2 dacres/templates/gmid_finger.sp.j2 | $(VENV_STAMP)
	$(DACRES) tables --limits signoff/dac10.limits.toml --out build/tables --plots build/plots

# MISMATCH
# Coefficients of both hv devices fitted from the kit's own Monte Carlo at tt, checked against
# the kit's parameters and a geometry left out of the fit; the fit is written only when the
# check passes.
mismatch: build/mismatch.json

build/mismatch.json: signoff/dac10.limits.toml dacres/mismatch.py dacres/plots.py dacres/spice.py \
		dacres/templates/mismatch_sens.sp.j2 dacres/templates/mismatch_mc.sp.j2 | $(VENV_STAMP)
	$(DACRES) mismatch --limits signoff/dac10.limits.toml --out build/mismatch --json $@ --plots build/plots

# SIZING
# The design file design/dac10.json is generated and committed; `make design`
# renews it once the checks of the chosen design pass, and signoff holds it to
# the one built here. The checks run the kit's Monte Carlo, so they are a target
# of their own that a rebuild of the design file alone does not run.
size: build/design/dac10.json

build/design/dac10.json build/design/sized.pickle &: design/dac10.yaml signoff/dac10.limits.toml $(TABLES) \
		build/mismatch.json dacres/__init__.py $(SIZER) dacres/devices.py dacres/gmid.py dacres/mismatch.py \
		dacres/corners.py dacres/design.py dacres/characterise.py dacres/plots.py dacres/selfcal.py dacres/linearity.py dacres/spice.py \
		layout/devices.tcl dacres/templates/stack_ratio.sp.j2 dacres/templates/stack_weights.sp.j2 | $(VENV_STAMP)
	$(DACRES) size --settings design/dac10.yaml --limits signoff/dac10.limits.toml --tables build/tables \
		--mismatch build/mismatch.json --out build/design --plots build/plots

size-checks: build/design/checks.txt

build/design/checks.txt: build/design/sized.pickle $(SIZER) dacres/devices.py dacres/spice.py \
		dacres/templates/spread_mc.sp.j2 dacres/templates/cell_check.sp.j2 dacres/templates/reference_mc.sp.j2 | $(VENV_STAMP)
	$(DACRES) size-checks --state build/design/sized.pickle --out build/design

design: size-checks
	cp build/design/dac10.json design/dac10.json

# VIEWS
# The schematics under xschem/, the symbols of the array and the core and the benches
# under benches/ are generated from the design file and committed; `make schematics`
# renews them, and signoff holds them to the ones built here.
VIEWS := build/views/layout/params.tcl build/views/layout/placement.tcl $(SCHEMATICS:%=build/views/xschem/%.sch) \
	$(SYMBOLS:%=build/views/xschem/%.sym) $(BENCHES:%=build/views/benches/%.sp)

views: $(VIEWS)

$(VIEWS) &: $(DESIGN) design/dac10.yaml $(TEMPLATES) dacres/views.py dacres/core.py dacres/design.py dacres/bench.py \
		dacres/fullscale.py dacres/devices.py dacres/placement.py dacres/spice.py layout/devices.tcl | $(VENV_STAMP)
	$(DACRES) views --design $(DESIGN) --out build/views

schematics: views
	cp $(SCHEMATICS:%=build/views/xschem/%.sch) $(SYMBOLS:%=build/views/xschem/%.sym) xschem/
	cp $(BENCHES:%=build/views/benches/%.sp) benches/

# NETLISTS
# The core's netlist holds the array's, the unit cell's and the switch pair's too.
netlists: $(SCHEMATICS:%=build/xschem/%.spice)

build/xschem/dac10_csa.spice: xschem/dac10_unit.sym
build/xschem/dac10_core.spice: xschem/dac10_csa.sch xschem/dac10_unit.sch xschem/dac10_switch.sch \
	xschem/dac10_unit.sym xschem/dac10_switch.sym xschem/dac10_csa.sym

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $< >build/xschem/$*.log 2>&1 || { cat build/xschem/$*.log >&2; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "netlists: xschem wrote no subcircuit $* into $@" >&2; exit 1; }

# LAYOUT
# The unit cell, the switch pair, the source array, whose placement dacres views writes, and the core.
LAYOUTS := $(CELLS) dac10_csa dac10_core

layout: $(LAYOUTS:%=build/gds/%.gds)

$(LAYOUTS:%=build/gds/%.gds) &: build/views/layout/params.tcl build/views/layout/placement.tcl $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	@rm -f $(LAYOUTS:%=build/gds/%.gds) $(LAYOUTS:%=build/mag/%.mag)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl </dev/null >build/layout/magic.log 2>&1 \
		|| { tail -n 20 build/layout/magic.log >&2; exit 1; }
	@grep '^layout:' build/layout/magic.log
	@for cell in $(LAYOUTS); do test -s build/gds/$$cell.gds || { echo "layout: no build/gds/$$cell.gds" >&2; exit 1; }; done

# GRADIENTS
# Ratio error of every source under gradients of 1% across the array, for the common-centroid
# and the row-by-row placement, against the sizer's eps_sys.
gradients: build/gradients/report.txt

build/gradients/report.txt build/gradients/gradients.csv build/gradients/summary.csv \
		build/plots/gradients.png build/plots/placement.png &: $(DESIGN) design/dac10.yaml \
		dacres/gradients.py dacres/placement.py dacres/core.py dacres/devices.py dacres/plots.py \
		layout/devices.tcl | $(VENV_STAMP)
	$(DACRES) gradients --design $(DESIGN) --out build/gradients --plots build/plots/gradients.png \
		--map build/plots/placement.png

# CHARACTERISATION
char: build/xschem/dac10_unit.spice build/xschem/dac10_switch.spice | $(VENV_STAMP)
	$(DACRES) char --design $(DESIGN) --limits signoff/dac10.limits.toml \
		--netlist build/xschem/dac10_unit.spice \
		--switch-netlist build/xschem/dac10_switch.spice --build build

# MONTE CARLO OF THE CORE
# The mc bench outside signoff, at any count of runs and first seed; signoff's samples
# are seeds 1 to 200 at tt and 1 to 40 at ss_hot and ff_cold.
RUNS ?= 40
SEED ?= 1
CORNERS ?= tt ss_hot ff_cold
# MC_NETLIST=build/extracted/dac10_core.spice runs it on the extracted core, as signoff judges it.
MC_NETLIST ?= build/xschem/dac10_core.spice
mc: $(MC_NETLIST) | $(VENV_STAMP)
	$(DACRES) mc --design $(DESIGN) --netlist $(MC_NETLIST) --deck benches/mc.sp \
		--runs $(RUNS) --seed $(SEED) --corners $(CORNERS) --out build/mc

# Every corrected code of one sample at transistor level against the sum of its per-source
# currents (tt, seed 1); it fails beyond 0.01 LSB.
superposition: build/xschem/dac10_core.spice | $(VENV_STAMP)
	$(DACRES) superposition --design $(DESIGN) --netlist build/xschem/dac10_core.spice --deck benches/mc.sp \
		--corner tt --seed 1 --out build/superposition

# THE FULL-SCALE BENCHES
# The fullscale, rout, noise and compliance benches at every corner against the sizer's
# predictions, with their second checks at tt: Rout against a small-signal run at 1 Hz,
# and the noise against the sum of the device contributions that ngspice reports.
benches: build/xschem/dac10_core.spice | $(VENV_STAMP)
	$(DACRES) benches --design $(DESIGN) --netlist build/xschem/dac10_core.spice --benches benches --out build/benches

# THE EXTRACTED CORE
# signoff's own extraction of dac10_core (Magic, parasitics "rc"), as the spec rows are judged
# on it, and each source's nominal current on it against the schematic's at every corner: the
# change of every redundancy against its share eps_sys alpha_j of the margin. It fails beyond it.
build/extracted/dac10_core.spice: build/gds/dac10_core.gds $(SCHEMATICS:%=build/xschem/%.spice) signoff/dac10.toml
	signoff extract signoff/dac10.toml dac10_core
	@test -s $@ || { echo "extract: signoff wrote no $@" >&2; exit 1; }

postlayout: build/extracted/dac10_core.spice build/xschem/dac10_core.spice | $(VENV_STAMP)
	$(DACRES) postlayout --design $(DESIGN) --limits signoff/dac10.limits.toml --deck benches/mc.sp \
		--schematic build/xschem/dac10_core.spice --extracted build/extracted/dac10_core.spice --out build/postlayout

# Two workers, each every second test (tests/conftest.py, --shard), so that both cores of a
# 2-core machine are busy; the second worker's report follows the first's, and either failing
# fails the target.
test: $(VENV_STAMP)
	@mkdir -p build/test
	@echo "make test: two workers; the second's report follows the first's (build/test/worker1.log)"
	@$(PYTHON) -m pytest -q -rx -p no:cacheprovider --shard=1/2 --basetemp=build/test/worker1 \
		>build/test/worker1.log 2>&1 & second=$$!; \
	$(PYTHON) -m pytest -q -rx --shard=0/2 --basetemp=build/test/worker0; first=$$?; \
	wait $$second; status=$$?; \
	echo "--- second worker"; cat build/test/worker1.log; \
	test $$first -eq 0 && test $$status -eq 0

signoff:
	signoff run signoff/dac10.toml

clean:
	rm -rf build
