PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
PYTHON ?= $(if $(wildcard .venv/bin/python),.venv/bin/python,python3)
DACRES := $(PYTHON) -m dacres
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := dac10_unit dac10_switch
TEMPLATES := $(wildcard dacres/templates/*.j2)

.PHONY: all views schematics netlists layout char test signoff clean

all: views netlists layout char

# VIEWS
# The schematics under xschem/ are generated and committed; `make schematics`
# renews them, and signoff holds them to the ones built here.
views: build/views/layout/params.tcl

build/views/layout/params.tcl $(CELLS:%=build/views/xschem/%.sch) &: design/cells.toml $(TEMPLATES) dacres/views.py dacres/design.py
	$(DACRES) views --design design/cells.toml --out build/views

schematics: views
	cp $(CELLS:%=build/views/xschem/%.sch) xschem/

# NETLISTS
netlists: $(CELLS:%=build/xschem/%.spice)

build/xschem/%.spice: xschem/%.sch xschem/%.sym xschem/xschemrc
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlists: xschem wrote no subcircuit $* into $@" >&2; exit 1; }

# LAYOUT
layout: $(CELLS:%=build/gds/%.gds)

$(CELLS:%=build/gds/%.gds) &: build/views/layout/params.tcl $(wildcard layout/*.tcl)
	@mkdir -p build/layout
	@rm -f $(CELLS:%=build/gds/%.gds) $(CELLS:%=build/mag/%.mag)
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/build.tcl </dev/null >build/layout/magic.log 2>&1 \
		|| { tail -n 20 build/layout/magic.log >&2; exit 1; }
	@grep '^layout:' build/layout/magic.log
	@for cell in $(CELLS); do test -s build/gds/$$cell.gds || { echo "layout: no build/gds/$$cell.gds" >&2; exit 1; }; done

# CHARACTERISATION
char: build/xschem/dac10_unit.spice build/xschem/dac10_switch.spice
	$(DACRES) char --design design/cells.toml --limits signoff/dac10.limits.toml \
		--netlist build/xschem/dac10_unit.spice \
		--switch-netlist build/xschem/dac10_switch.spice --build build

test:
	$(PYTHON) -m pytest -q

signoff:
	signoff run signoff/dac10.toml

clean:
	rm -rf build
