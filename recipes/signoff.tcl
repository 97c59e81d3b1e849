# OpenROAD: what the ORFS recipe's sign-off needs from the routed database.
#   env HAP_ODB (routed database), HAP_CDL_MASTERS (kit + Hapcel CDL),
#       HAP_CDL (out: the design's top subcircuit), HAP_AREA (out: areas, as
#       flow/post.tcl writes them), HAP_RESULT (out: Tcl dict: physical-only
#       masters, nets with an antenna violation)
# The CDL and areas are flow/post.tcl's, as for the block; physical-only
# cells (fillers) are left out of the CDL: recipes/run.tcl checks
# (hapflow::lvs_netlist) that none of them holds a device.
source [file join [file dirname [file dirname [file normalize [info script]]]] flow post.tcl]
set physical {}
dict for {m d} [dict get $area cells] { if {[dict get $d physical]} { lappend physical $m } }
# the count of nets with a violation (the log has ANT-0001/ANT-0002 lines too)
set nets [check_antennas -verbose]
set h [open $::env(HAP_RESULT) w]
puts $h [dict create physical [lsort -unique $physical] antenna_nets $nets]
close $h
puts "hap signoff: $nets nets with an antenna violation"
