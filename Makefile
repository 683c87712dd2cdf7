# ------------------------------------------------------------------ #
# Makefile: maalowpass benches, tests, layout and sign-off           #
# ------------------------------------------------------------------ #
PYTHON  ?= /usr/bin/python3
VENV    := build/venv
CONFIG  := signoff/maalowpass.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LEAVES  := transconductor transconductor_input capacitor_bank integrator bias buffer
DRAWN   := $(LEAVES) maalowpass
LAYOUT  := $(patsubst %,build/layout/%.gds,$(DRAWN))
MODEL   := build/model/maalowpass.osdi

.PHONY: all main check test layout model signoff crossings ramps sweep51 compression40 plots clean

all: main

# ------------------------------------------------------------------ python
$(VENV)/bin/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------ layout
# Magic runs in the build folder, so its own files stay out of the sources.
layout: $(LAYOUT)

build/layout/%.gds: layout/%.tcl layout/paint.tcl
	mkdir -p $(dir $@)
	rm -f $@
	cd $(dir $@) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	test -s $@

build/layout/integrator.gds: layout/transconductor.tcl layout/capacitor_bank.tcl
build/layout/transconductor_input.gds: layout/transconductor.tcl

# The top reads every leaf's GDS and places it as a subcell.
build/layout/maalowpass.gds: $(patsubst %,build/layout/%.gds,$(LEAVES))

# ------------------------------------------------------------------ model
model: $(MODEL)

$(MODEL): $(wildcard model/*.va)
	mkdir -p $(dir $@)
	openvaf model/maalowpass.va -o $@

# ------------------------------------------------------------------ main job
# whole filter at the typical corner
main: $(VENV)/bin/python $(LAYOUT)
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) trim --corner tt

# ------------------------------------------------------------------ checks
check: test signoff

test: $(VENV)/bin/python
	PYTHONPATH=python $(VENV)/bin/python -m pytest -q tests

signoff: $(VENV)/bin/python $(LAYOUT) $(MODEL)
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== pending"; cat signoff/pending

# ------------------------------------------------------------------ plots
# PLOTS names some of the plots to redo, all by default.
plots: $(VENV)/bin/python $(LAYOUT) $(MODEL)
	$(VENV)/bin/python scripts/plots.py $(PLOTS)

# ------------------------------------------------------------------ records
# Outside CI. SCHEMATIC=1 simulates every block from its schematic.
crossings: $(VENV)/bin/python $(if $(SCHEMATIC),,$(LAYOUT))
	$(PYTHON) scripts/records.py crossings $(if $(SCHEMATIC),--schematic)

ramps: $(VENV)/bin/python $(if $(SCHEMATIC),,$(LAYOUT))
	$(PYTHON) scripts/records.py ramps $(if $(SCHEMATIC),--schematic)

sweep51 compression40: $(VENV)/bin/python $(MODEL) $(if $(SCHEMATIC),,$(LAYOUT))
	$(PYTHON) scripts/records.py $@ $(if $(SCHEMATIC),--schematic)

clean:
	rm -rf build
