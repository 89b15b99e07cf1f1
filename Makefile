SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python

# cells drawn by the project's generator
DRAWN := ju_rstsync2_1

GDS := $(DRAWN:%=build/gds/%.gds)
LEF := $(DRAWN:%=build/lef/%.lef)

# the flow's Metal2 tracks, which the pin check counts against; expanded only by the recipes that use it
TRACKS = $(or $(FLOW_HOME),$(error FLOW_HOME is not set, so the pin check cannot find the flow's make_tracks.tcl))/platforms/ihp-sg13g2/make_tracks.tcl

.PHONY: all venv gds lef views test check pins signoff test-tech clean

all: gds lef

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: $(GDS)

build/gds/%.gds: cells/%/layout.py juxtreg/draw.py juxtreg/route.py juxtreg/template.py juxtreg/rules.py | venv
	$(PY) -m juxtreg.draw $< $@

lef: $(LEF)

.SECONDEXPANSION:
build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl juxtreg/lef.py | venv
	$(PY) -m juxtreg.lef $< $* cells/$*/$*.cdl $@

# the committed views, rewritten from what was just built
views: lef
	cp $(LEF) lef/

# project tests and checks, then sign-off of every configuration; each step prints its time
test: check signoff

check: all
	@echo "== project tests"
	time $(PY) -m pytest -q
	time $(PY) -m juxtreg.pins --tracks $(TRACKS) $(foreach cell,$(DRAWN),build/gds/$(cell).gds $(cell))

pins: gds
	$(PY) -m juxtreg.pins --tracks $(TRACKS) $(foreach cell,$(DRAWN),build/gds/$(cell).gds $(cell))

signoff: all
	@echo "== signoff run signoff/juxtreg.toml"
	time signoff run signoff/juxtreg.toml

test-tech: venv
	$(PY) -m pytest -q tests/test_tech.py

clean:
	rm -rf build
