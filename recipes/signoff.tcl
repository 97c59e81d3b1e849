# OpenROAD: what the ORFS recipe's sign-off needs from the routed database.
#   env HAP_ODB (routed database), HAP_CDL_MASTERS (kit + Hapcel CDL),
#       HAP_CDL (out: the design's top subcircuit), HAP_RESULT (out: Tcl dict:
#       physical-only masters, nets with an antenna violation)
# Physical-only cells (fillers) are left out of the CDL: recipes/run.tcl
# checks that none of them holds a device.
read_db $::env(HAP_ODB)
write_cdl -masters $::env(HAP_CDL_MASTERS) $::env(HAP_CDL)
set physical {}
foreach inst [[ord::get_db_block] getInsts] {
    set m [$inst getMaster]
    if {[$m isFiller] || [$m getType] eq "CORE_SPACER"} { lappend physical [$m getName] }
}
# the count of nets with a violation (the log has ANT-0001/ANT-0002 lines too)
set nets [check_antennas -verbose]
set h [open $::env(HAP_RESULT) w]
puts $h [dict create physical [lsort -unique $physical] antenna_nets $nets]
close $h
puts "hap signoff: $nets nets with an antenna violation"
