# Hapcel sign-off.  `make` builds and signs off every cell of the catalogue
# (tcl/hap/catalogue.tcl), one run folder per cell and step, in parallel, and
# prints one summary; `make CELL=hap_c2a_2` does one cell; `make test` runs
# the test suite (what .ci/run calls).  Each step is also a target of its own
# (views, drc, lvs, likeness, sim, energy; per cell as STEP-CELL, e.g.
# lvs-hap_dly2_1), and the library steps are lib, abut, block and summary.
# CELL may name several cells: make CELL="hap_c2_1 hap_c2a_1" lvs.
SHELL := /bin/bash
export PDK := ihp-sg13g2
export PDK_ROOT ?= /opt/pdk
export PYTHON_EXE ?= /opt/eda/bin/python3
export FLOW_HOME ?= /opt/orfs/flow
MAGIC := magic -dnull -noconsole -rcfile $(CURDIR)/hapcel.magicrc
CATALOGUE := tclsh $(CURDIR)/scripts/catalogue.tcl
STEP := $(CURDIR)/scripts/step.sh

# Parallel by default: one job a core (each job is single-threaded).
NPROC := $(shell nproc 2>/dev/null || echo 2)
ifeq ($(filter -j%,$(MAKEFLAGS)),)
  MAKEFLAGS += -j$(NPROC)
endif

ALL_CELLS := $(shell $(CATALOGUE) cells)
ifeq ($(ALL_CELLS),)
  $(error the catalogue could not be read: tclsh scripts/catalogue.tcl cells)
endif
CELL ?= all
ifeq ($(CELL),all)
  CELLS := $(ALL_CELLS)
else
  CHECKED := $(shell $(CATALOGUE) check $(CELL) 2>&1)
  ifneq ($(CHECKED),$(strip $(CELL)))
    $(error $(CHECKED))
  endif
  CELLS := $(strip $(CELL))
endif

TCL_SRC := $(wildcard tcl/hap/*.tcl) hapcel.magicrc scripts/views.tcl

.PHONY: setup all views drc lvs likeness sim energy lib abut block summary cells times test clean c2-sweep wrapper wrappers study
all: views drc lvs likeness sim energy abut
	@tclsh scripts/summary.tcl $(CELLS)

setup:
	bash scripts/setup.sh

cells:
	@$(CATALOGUE) table

# ---- per cell: the rules of one cell, made for every cell of the catalogue
define CELL_RULES
build/views/$(1)/$(1).gds: $(TCL_SRC) cells/$(1)/$(1).cdl
	@rm -f $$@
	@$(STEP) $(1) views build/views/$(1) env HAP_CELL=$(1) $(MAGIC) $(CURDIR)/scripts/views.tcl
views-$(1): build/views/$(1)/$(1).gds
drc-$(1): views-$(1)
	@$(STEP) $(1) drc $(CURDIR) $(PYTHON_EXE) scripts/kit_drc.py build/views/$(1)/$(1).gds $(1) build/drc/$(1)
lvs-$(1): views-$(1)
	@$(STEP) $(1) lvs-kit $(CURDIR) $(PYTHON_EXE) scripts/kit_lvs.py build/views/$(1)/$(1).gds cells/$(1)/$(1).cdl $(1) build/lvs/$(1)
	@$(STEP) $(1) lvs-magic $(CURDIR) tclsh scripts/magic_lvs.tcl build/views/$(1)/$(1).gds cells/$(1)/$(1).cdl $(1) build/lvs/$(1)-magic
likeness-$(1): views-$(1)
	@$(STEP) $(1) likeness $(CURDIR) $(PYTHON_EXE) scripts/kit_likeness.py build/views/$(1)/$(1).gds $(1)
sim-$(1): views-$(1)
	@$(STEP) $(1) sim $(CURDIR) tclsh sim/func.tcl -cell $(1)
energy-$(1): views-$(1)
	@$(STEP) $(1) energy $(CURDIR) tclsh sim/energy.tcl -cell $(1)
.PHONY: views-$(1) drc-$(1) lvs-$(1) likeness-$(1) sim-$(1) energy-$(1)
endef
$(foreach c,$(ALL_CELLS),$(eval $(call CELL_RULES,$(c))))

# a step of a cell the catalogue does not hold: say so, naming the catalogue
# (the real cells' step targets are phony, so these never apply to them)
STEPS := views drc lvs likeness sim energy
$(addsuffix -%,$(STEPS)):
	@$(CATALOGUE) check $* >/dev/null

views:    $(addprefix views-,$(CELLS))
drc:      $(addprefix drc-,$(CELLS))
lvs:      $(addprefix lvs-,$(CELLS))
likeness: $(addprefix likeness-,$(CELLS))
sim:      $(addprefix sim-,$(CELLS))
energy:   $(addprefix energy-,$(CELLS))

# ---- the library: every cell together
# one abutment array holding every hap cell beside every other and the kit neighbours
abut: $(addprefix views-,$(ALL_CELLS))
	@$(STEP) library abut $(CURDIR) bash -c '$(PYTHON_EXE) scripts/abut_array.py --out build/drc/abut/abut.gds $(foreach c,$(ALL_CELLS),build/views/$(c)/$(c).gds) && $(PYTHON_EXE) scripts/kit_drc.py build/drc/abut/abut.gds abut build/drc/abut'

# Liberty for every cell at every corner, then the per-cell Verilog specify
# and the merged library views (libs.ref/hapcel/)
lib: $(addprefix views-,$(ALL_CELLS))
	@$(STEP) library lib $(CURDIR) tclsh char/char.tcl -outdir libs.ref/hapcel/lib
	@$(STEP) library views $(CURDIR) tclsh scripts/libviews.tcl

block: $(addprefix views-,$(ALL_CELLS))
	@$(STEP) library block $(CURDIR) tclsh block/run.tcl

# one micropipeline control wrapper routed, extracted, simulated and checked
# (wrapper/run.tcl, as hap::wrapper in Magic): make wrapper W=C CTL=4 DATA=16 CORNER=typ
W ?= A
CTL ?= 4
DATA ?= 16
CORNER ?= typ
wrapper: $(addprefix views-,$(ALL_CELLS))
	tclsh wrapper/run.tcl $(W) -ctl $(CTL) -data $(DATA) -corner $(CORNER)

# every kind at one size and corner into study/wrappers_<ctl>x<data>_<corner>.csv
wrappers: $(addprefix views-,$(ALL_CELLS))
	tclsh wrapper/rows.tcl -ctl $(CTL) -data $(DATA) -corner $(CORNER)

# the wrapper study (wrapper/study.tcl, as hap::study in Magic): every kind at
# every size and corner of spec.tcl, ranked, into study/hapcel_study.csv,
# study/hapcel_study.svg and reports/study.md; resumable
study: $(addprefix views-,$(ALL_CELLS))
	tclsh wrapper/study.tcl

summary:
	@tclsh scripts/summary.tcl $(CELLS)

# C-element circuit sweep vs the kit gates (reports/c2_choice.md): make's -j
# ngspice at once; C2_ARGS e.g. "-quick 1" or "-family c2a"
c2-sweep:
	tclsh bench/c2_sweep.tcl -check 1 $(C2_ARGS)

# where the time went, per cell and step (from the progress logs)
times:
	@tclsh scripts/times.tcl

test:
	tclsh tests/run.tcl

clean:
	rm -rf build
