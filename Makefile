# Hapcel sign-off.  `make` builds hap_c2_1's views, runs its sign-off and prints
# the summary; `make test` runs the test suite (what .ci/run calls).
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME ?= /opt/orfs/flow
MAGIC := magic -dnull -noconsole -rcfile $(CURDIR)/hapcel.magicrc

FAMILY ?= c2
DRIVE  ?= 1
CELL   := hap_$(FAMILY)_$(DRIVE)
V      := build/views/$(CELL)
GDS    := $(V)/$(CELL).gds


.PHONY: setup all views drc lvs sim energy lib likeness block summary test clean
all: views drc lvs likeness summary

setup:
	bash scripts/setup.sh

views: $(GDS)
$(GDS): $(wildcard tcl/hap/*.tcl) hapcel.magicrc cells/$(CELL)/$(CELL).cdl scripts/views.tcl
	@mkdir -p $(V)
	cd $(V) && HAP_FAMILY=$(FAMILY) HAP_DRIVE=$(DRIVE) $(MAGIC) $(CURDIR)/scripts/views.tcl > views.log 2>&1 \
	  || { rm -f $(CURDIR)/$(GDS); tail -20 views.log; exit 1; }
	@grep '^magic drc errors' $(V)/views.log

drc: views
	$(PYTHON_EXE) scripts/kit_drc.py $(GDS) $(CELL) build/drc/$(CELL)
	$(PYTHON_EXE) scripts/abut_array.py $(GDS) build/drc/abut/abut.gds
	$(PYTHON_EXE) scripts/kit_drc.py build/drc/abut/abut.gds abut build/drc/abut

lvs: views
	$(PYTHON_EXE) scripts/kit_lvs.py $(GDS) cells/$(CELL)/$(CELL).cdl $(CELL) build/lvs/$(CELL)
	@mkdir -p build/lvs/$(CELL)-magic
	tclsh scripts/magic_lvs.tcl $(GDS) cells/$(CELL)/$(CELL).cdl $(CELL) build/lvs/$(CELL)-magic \
	  | tee build/lvs/$(CELL)-magic/verdict.txt; exit $${PIPESTATUS[0]}

likeness: views
	$(PYTHON_EXE) scripts/kit_likeness.py $(GDS) $(CELL)

sim: views
	tclsh sim/func.tcl

energy: views
	tclsh sim/energy.tcl

lib: views
	tclsh char/char.tcl -outdir lib
	tclsh char/specify.tcl

block: views
	tclsh block/run.tcl

summary: views
	tclsh scripts/summary.tcl $(CELL)

test:
	tclsh tests/run.tcl

clean:
	rm -rf build
