# PRE_GLOBAL_ROUTE hook of the wrapper flow (wrapper/run.tcl): ORFS's pin_access call
# with -min_access_points 1, so pin access stops at a pin's first valid access point
# instead of its third.  Most of its time goes to the kit flop's placements (each of
# hapw_a_4x16's 15 unique sg13g2_dfrbp_1 placements about 4 s of CPU on one thread);
# the access pattern it picks is the same (hapw_a_4x16: every pin's preferred access
# point), at a fifth of the CPU (60 -> 11 s on one thread).
rename pin_access hap_pin_access_orfs
proc pin_access {args} { hap_pin_access_orfs -min_access_points 1 {*}$args }
