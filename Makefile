# ------------------------------------------------------------------ #
# Makefile: maalowpass benches, tests and sign-off                    #
# ------------------------------------------------------------------ #
PYTHON  ?= /usr/bin/python3
VENV    := build/venv
CONFIG  := signoff/maalowpass.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all main check test signoff clean

all: main

# ------------------------------------------------------------------ python
$(VENV)/bin/python: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ------------------------------------------------------------------ main job
# whole filter at the typical corner
main: $(VENV)/bin/python
	signoff sim $(CONFIG) function --corner tt
	signoff sim $(CONFIG) ac --corner tt
	signoff sim $(CONFIG) trim --corner tt

# ------------------------------------------------------------------ checks
check: test signoff

test: $(VENV)/bin/python
	PYTHONPATH=python $(VENV)/bin/python -m pytest -q tests

signoff: $(VENV)/bin/python
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done
	@echo "== pending"; cat signoff/pending

clean:
	rm -rf build
