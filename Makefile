SHELL := /bin/bash
PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python

# cells drawn by the project's generator
DRAWN := ju_rstsync2_1 ju_dedff_1 ju_dedffrn_1 ju_sync2rn_1

GDS := $(DRAWN:%=build/gds/%.gds)
LEF := $(DRAWN:%=build/lef/%.lef)
EXTRACTED := $(DRAWN:%=build/extracted/%.spice)
# the kit's flop that the paper testbench's tests run beside ju_dedff_1
KIT_EXTRACTED := build/extracted/sg13g2_dfrbp_1.spice

# Liberty corners of the characteriser, and the Verilog models read from the committed typical Liberty
LIBS := build/lib/juxtreg_tt_1p20V_25C.lib build/lib/juxtreg_ss_1p08V_125C.lib
VERILOG := build/verilog/juxtreg.v
CHAR := $(wildcard juxtreg/char/*.py)
CORES := $(shell nproc)
# ngspice workers of the characteriser, one thread each; make JOBS=2 keeps it to two cores
JOBS ?= $(shell nproc)

# the flow's Metal2 tracks, which the pin check counts against; expanded only by the recipes that use it
TRACKS = $(or $(FLOW_HOME),$(error FLOW_HOME is not set, so the pin check cannot find the flow's make_tracks.tcl))/platforms/ihp-sg13g2/make_tracks.tcl

.SECONDEXPANSION:

.PHONY: all venv gds lef extract char verilog views test test-project test-signoff check pins signoff test-tech block block-kit block-pins block-report block-timing clean

all: gds lef extract char verilog

venv: $(VENV)/.installed

$(VENV)/.installed: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -e '.[test]'
	touch $@

gds: $(GDS)

# the generator and everything it reads
GENERATOR := juxtreg/draw.py juxtreg/source.py juxtreg/geometry.py juxtreg/checks.py juxtreg/devices.py juxtreg/drawing.py \
	juxtreg/route.py juxtreg/template.py juxtreg/rules.py

build/gds/%.gds: cells/%/layout.py $(GENERATOR) | venv
	$(PY) -m juxtreg.draw $< $@

lef: $(LEF)

build/lef/%.lef: build/gds/%.gds cells/$$*/$$*.cdl juxtreg/lef.py | venv
	$(PY) -m juxtreg.lef $< $* cells/$*/$*.cdl $@

extract: $(EXTRACTED) $(KIT_EXTRACTED)

build/extracted/%.spice: build/gds/%.gds cells/$$*/$$*.cdl
	signoff extract signoff/juxtreg.toml $*

$(KIT_EXTRACTED):
	signoff extract signoff/juxtreg.toml sg13g2_dfrbp_1

char: $(LIBS)

# one corner at a time, each on JOBS cores
build/lib/juxtreg_tt_1p20V_25C.lib: $(EXTRACTED) $(LEF) $(CHAR) | venv
	$(PY) -m juxtreg.char --jobs $(JOBS) tt $@ $(DRAWN)

build/lib/juxtreg_ss_1p08V_125C.lib: $(EXTRACTED) $(LEF) $(CHAR) | venv
	$(PY) -m juxtreg.char --jobs $(JOBS) ss $@ $(DRAWN)

verilog: $(VERILOG)

$(VERILOG): lib/juxtreg_tt_1p20V_25C.lib juxtreg/char/verilog.py juxtreg/char/libread.py | venv
	$(PY) -m juxtreg.char.verilog $< $@

# the committed views, rewritten from what was just built; the Verilog is rebuilt from the new typical Liberty
views: lef char
	cp $(LEF) lef/
	mkdir -p lib verilog
	cp $(LIBS) lib/
	$(PY) -m juxtreg.char.verilog lib/juxtreg_tt_1p20V_25C.lib verilog/juxtreg.v

# project tests and checks beside sign-off of every configuration, each printed whole with its time when it ends
test: all block
	$(MAKE) --no-print-directory -j2 --output-sync=recurse test-project test-signoff

# the block is built before both halves start, and the flow would rewrite its final GDS if asked again, which signoff
# may be reading at that moment
test-project:
	$(MAKE) --no-print-directory check block-pins block-report BLOCK_FIRST=

test-signoff:
	@echo "== signoff run signoff/juxtreg.toml"
	time signoff run signoff/juxtreg.toml

# pytest on every core, each file's tests in one worker so that a module's fixtures run once
check: all
	@echo "== project tests"
	time $(PY) -m pytest -q -n $(CORES) --dist loadfile
	time $(PY) -m juxtreg.pins --tracks $(TRACKS) $(foreach cell,$(DRAWN),build/gds/$(cell).gds $(cell))

pins: gds
	$(PY) -m juxtreg.pins --tracks $(TRACKS) $(foreach cell,$(DRAWN),build/gds/$(cell).gds $(cell))

signoff: all block
	$(MAKE) --no-print-directory test-signoff

# routed test block: one flow at a time, on every core, stopped after the final GDS
BLOCK_FIRST ?= block
FLOW = $(or $(FLOW_HOME),$(error FLOW_HOME is not set, so the routed block has no flow))/Makefile
FLOWVIEW := build/block/juxtreg_flow.lib
BLOCK_RESULTS := build/block/results/ihp-sg13g2/juxtreg_block/base
BLOCK_LOGS := build/block/logs/ihp-sg13g2/juxtreg_block/base

# the committed typical Liberty as the flow's Yosys can read it
$(FLOWVIEW): lib/juxtreg_tt_1p20V_25C.lib juxtreg/char/flowview.py juxtreg/char/libread.py | venv
	$(PY) -m juxtreg.char.flowview $< $@

block: $(GDS) $(FLOWVIEW)
	$(MAKE) -f $(FLOW) DESIGN_CONFIG=$(CURDIR)/block/config.mk WORK_HOME=$(CURDIR)/build/block \
		BLOCK_DIR=$(CURDIR)/block PROJECT_DIR=$(CURDIR) BLOCK_LIB=$(CURDIR)/$(FLOWVIEW) NUM_CORES=$(CORES) finish

# where the router reached the pins of the fixed rows, and whether they stand at every phase of the tracks
block-pins: $(BLOCK_FIRST)
	$(PY) -m juxtreg.offtrack --tracks $(TRACKS) $(BLOCK_RESULTS)/6_final.def \
		lef/ju_rstsync2_1.lef ju_rstsync2_1 $(foreach k,0 1 2 3 4 5 6 7 8 9 10 11 12 13,fixed$(k))
	$(PY) -m juxtreg.offtrack --tracks $(TRACKS) $(BLOCK_RESULTS)/6_final.def \
		lef/ju_dedff_1.lef ju_dedff_1 $(foreach k,0 1 2 3 4 5 6 7 8 9 10 11 12 13,dfixed$(k))
	$(PY) -m juxtreg.offtrack --tracks $(TRACKS) $(BLOCK_RESULTS)/6_final.def \
		lef/ju_dedffrn_1.lef ju_dedffrn_1 $(foreach k,0 1 2 3 4 5 6 7 8 9 10 11 12 13,rfixed$(k))
	$(PY) -m juxtreg.offtrack --tracks $(TRACKS) $(BLOCK_RESULTS)/6_final.def \
		lef/ju_sync2rn_1.lef ju_sync2rn_1 $(foreach k,0 1 2 3 4 5 6 7 8 9 10 11 12 13,sfixed$(k))

# the flow's figures of the block, held to the plan's least core utilisation
block-report: $(BLOCK_FIRST)
	$(PY) -m juxtreg.blockreport $(BLOCK_LOGS) --least-utilisation 60

# worst setup and hold paths launched or captured by a ju cell, with the block's extracted parasitics
block-timing: block
	KIT_LIB=$(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib FLOW_LIB=$(FLOWVIEW) \
		RESULTS=$(BLOCK_RESULTS) sta -no_init -no_splash -exit block/ju_paths.tcl

block-kit:
	$(MAKE) -f $(FLOW) DESIGN_CONFIG=$(CURDIR)/block/config_kit.mk WORK_HOME=$(CURDIR)/build/block_kit \
		BLOCK_DIR=$(CURDIR)/block NUM_CORES=$(CORES) finish

test-tech: venv
	$(PY) -m pytest -q tests/test_tech.py

clean:
	rm -rf build
