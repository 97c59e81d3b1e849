Fixture (tests/93_recipes): a README whose ORFS block has drifted from
recipes/orfs/config.mk: the typ Liberty line uses ADDITIONAL_LIBS, which the
ihp-sg13g2 platform ignores.  The README check must reject it.

<!-- BEGIN ORFS RECIPE -->

    HAPCEL_CELLS := $(shell tclsh $(HAPCEL)/scripts/catalogue.tcl cells)
    export ADDITIONAL_LEFS      += $(HAPCEL)/libs.ref/hapcel/lef/hapcel.lef
    export ADDITIONAL_GDS       += $(foreach c,$(HAPCEL_CELLS),$(HAPCEL)/build/views/$(c)/$(c).gds)
    export ADDITIONAL_LIBS      += $(HAPCEL)/libs.ref/hapcel/lib/hapcel_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS += $(HAPCEL)/libs.ref/hapcel/lib/hapcel_slow_1p08V_125C.lib
    export ADDITIONAL_FAST_LIBS += $(HAPCEL)/libs.ref/hapcel/lib/hapcel_fast_1p32V_m40C.lib
    export CORNERS               = typ slow fast
    export DONT_USE_CELLS       += $(HAPCEL_CELLS)
    export POST_SYNTH_TCL        = $(HAPCEL)/recipes/orfs/hap_keep.tcl

<!-- END ORFS RECIPE -->
