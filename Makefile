# MALIFT build: netlists from the xschem leaf cells, tests and sign-off

CELLS := tia_pair follower ref_filter vga_stage vga_stage2 gain_ctrl out_buffer offset_gm error_amp bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)
# the project's Python, with what requirements.txt names; signoff's post commands call it too
VENV := build/venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= /usr/bin/python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# has the klayout module
PYTHON_EXE ?= /opt/eda/bin/python
export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlists venv layout model picture datasheet levels gain_step test pytest signoff pending clean

all: netlists venv layout model

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

netlists: $(NETLISTS)

# xschem can exit non-zero after writing a good netlist, so the file is checked instead
build/netlist/%.spice: design/cells/%.sch design/cells/%.sym
	@mkdir -p build/netlist $(XSCHEM_HOME)/.xschem
	@rm -f $@
	-cd design/cells && HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $*.sch >/dev/null 2>&1
	@grep -q '^\.subckt $* ' $@ && grep -q '^\.ends' $@ || { echo "no netlist for $*"; rm -f $@; exit 1; }

layout: build/gds/tia_pair.gds

# the Verilog-A model, compiled by OpenVAF; signoff loads it through [spice] osdi
model: build/model/malift.osdi

build/model/malift.osdi: model/malift.va
	@mkdir -p build/model
	openvaf $< -o $@ > build/model/openvaf.log 2>&1 || { cat build/model/openvaf.log; exit 1; }

# Magic's GDS lacks the resistor marker layers, so the signed-off GDS is the fixed copy
build/gds/tia_pair.gds: layout/tia_pair.tcl layout/fix_gds.py
	@mkdir -p build/gds
	@rm -f build/gds/tia_pair_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/tia_pair.tcl < /dev/null > build/gds/tia_pair.magic.log 2>&1
	@test -s build/gds/tia_pair_magic.gds || { tail build/gds/tia_pair.magic.log; exit 1; }
	$(PYTHON_EXE) layout/fix_gds.py build/gds/tia_pair_magic.gds $@

picture: doc/tia_pair_layout.png

doc/tia_pair_layout.png: build/gds/tia_pair.gds layout/picture.py
	$(PYTHON_EXE) layout/picture.py $< $@

# from the sign-off runs in build/signoff; writes doc/datasheet.md and doc/datasheet/*.png
datasheet:
	$(PYTHON) doc/datasheet.py

# HD3 and SNDR against input level, from hd3_level at every corner and input, into doc/levels.md.
# A run that fails is recorded in the document, so signoff's exit status is not passed on.
levels: LEVEL_CORNERS = tt,ss_hot,ss_cold,ff_cold
levels: LEVEL_INPUTS = 80e-6,126e-6,200e-6,317e-6,500e-6,630e-6
levels: netlists venv layout model
	-signoff sim signoff/malift.toml hd3_level -j 2 --out build/levels --corner $(LEVEL_CORNERS) \
	  --at ipp=$(LEVEL_INPUTS) > build/levels.log 2>&1
	$(PYTHON) doc/levels.py --runs build/levels --corners $(LEVEL_CORNERS) --inputs $(LEVEL_INPUTS)

# Pin current and settling after a gain pin step to vdd/2, both steps at each corner, into doc/gain_step.md.
# The bench joins a copy of signoff/malift.toml, and each corner's log begins with its command. A run that
# fails is recorded in the document, so signoff's exit status is not passed on.
gain_step: STEP_CORNERS = tt ss_cold
gain_step: STEP_RUNS = build/signoff/gain_step
gain_step: netlists venv layout model
	@mkdir -p $(STEP_RUNS)
	@{ cat signoff/malift.toml; printf '\n[[bench]]\nname = "gain_step"\ndeck = "benches/gain_step.sp"\npost = "$(PYTHON) -m measure gain_step"\n'; } \
	  > $(STEP_RUNS)/malift.toml
	@for corner in $(STEP_CORNERS); do \
	  command="signoff sim $(STEP_RUNS)/malift.toml gain_step -j 2 --corner $$corner --at gain=0,1 --out $(STEP_RUNS)/$$corner"; \
	  echo "$$command"; \
	  { echo "$$command"; $$command; } > $(STEP_RUNS)/$$corner.log 2>&1; \
	done; true
	$(PYTHON) doc/gain_step.py --runs $(STEP_RUNS) --corners "$(STEP_CORNERS)"

test: pytest signoff pending

pytest: netlists venv layout model
	$(PYTHON) -m pytest -q tests

signoff: netlists venv layout model
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
