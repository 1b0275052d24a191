# MALIFT build: netlists from the xschem leaf cells, tests and sign-off

CELLS := tia_pair follower ref_filter vga_stage out_buffer offset_gm error_amp bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
XSCHEM_HOME := $(if $(HOME),$(HOME),$(CURDIR)/build/home)
# the project's Python, with what requirements.txt names; signoff's post commands call it too
VENV := build/venv
PYTHON := $(VENV)/bin/python
BASE_PYTHON ?= /usr/bin/python3
export PDK_ROOT
export PDK := ihp-sg13g2

.PHONY: all netlists venv test pytest signoff pending clean

all: netlists venv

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

test: pytest signoff pending

pytest: netlists venv
	$(PYTHON) -m pytest -q tests

signoff: netlists venv
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; exit $$status

pending:
	@echo "signoff/pending:"; cat signoff/pending

clean:
	rm -rf build
