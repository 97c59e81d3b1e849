# ORFS design config for a netlist of hap and kit cells that goes in as it is
# written (platform ihp-sg13g2): the hap_fifo block (block/run.tcl) and the
# wrapper flow (wrapper/) use it through hapflow::orfs (flow/orfs.tcl).  The
# caller reads spec.tcl and sets the HAP_* variables below, so no spec value
# is restated here.
ifeq ($(HAP_LEFS),)
  $(error HAP_LEFS is unset: run the flow through a caller of flow/orfs.tcl, such as block/run.tcl)
endif
# this folder: keep.tcl and pdn.tcl lie beside this file
HAP_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM         = ihp-sg13g2
export DESIGN_NAME      = $(HAP_DESIGN)
export DESIGN_NICKNAME  = $(HAP_DESIGN)

# The netlist is written from the circuit and goes in as it is: no synthesis.
export VERILOG_FILES       = $(HAP_NETLIST)
export SYNTH_NETLIST_FILES = $(HAP_NETLIST)
export SDC_FILE            = $(HAP_SDC)

# Kit views where they lie (the platform directory carries older copies).
HAP_KIT := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
export TECH_LEF  = $(HAP_KIT)/lef/sg13g2_tech.lef
export SC_LEF    = $(HAP_KIT)/lef/sg13g2_stdcell.lef
export CDL_FILE  = $(HAP_KIT)/cdl/sg13g2_stdcell.cdl

# The hap cells next to the kit (the caller's HAP_LEFS, HAP_GDS).
export ADDITIONAL_LEFS = $(HAP_LEFS)
export GDS_FILES       = $(HAP_KIT)/gds/sg13g2_stdcell.gds $(HAP_GDS)
# Every corner of spec.tcl: the platform reads <CORNER>_LIB_FILES for each
# name in CORNERS (TYP_LIB_FILES, SLOW_LIB_FILES, FAST_LIB_FILES) and ignores
# ADDITIONAL_LIBS, so each list is set in full from the caller's HAP_<CORNER>_LIBS.
export CORNERS         = $(HAP_CORNERS)
hap_uc = $(shell echo '$(1)' | tr a-z A-Z)
$(foreach c,$(HAP_CORNERS),\
  $(if $(HAP_$(call hap_uc,$(c))_LIBS),,$(error HAP_$(call hap_uc,$(c))_LIBS is unset for corner $(c)))\
  $(eval export $(call hap_uc,$(c))_LIB_FILES = $(HAP_$(call hap_uc,$(c))_LIBS)))
export LIB_FILES       = $(HAP_TYP_LIBS)

# Keep every instance and net as written: power is connected and then
# everything is marked dont_touch right after the netlist is read.
export POST_SYNTH_TCL          = $(HAP_FLOW_DIR)/keep.tcl
export DONT_BUFFER_PORTS       = 1
export GPL_TIMING_DRIVEN       = 0
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_ANTENNA_REPAIR     = 1
export SKIP_LAST_GASP          = 1

# Fill cells only: they hold no devices, so the LVS netlist needs none of
# them (hapflow::lvs_netlist checks); the kit's decap cells would have to be added.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# optional: HAP_CORE_UTILIZATION (%), HAP_PLACE_DENSITY
HAP_CORE_UTILIZATION ?= 30
HAP_PLACE_DENSITY    ?= 0.60
export CORE_UTILIZATION = $(HAP_CORE_UTILIZATION)
export PLACE_DENSITY    = $(HAP_PLACE_DENSITY)

# Detailed routing's only random choice.
export OR_SEED = $(HAP_SEED)

export PDN_TCL     = $(HAP_FLOW_DIR)/pdn.tcl
# room for the 1.0 + 2 x 1.6 + 1.0 um ring and the pins outside it
export CORE_MARGIN = 6
