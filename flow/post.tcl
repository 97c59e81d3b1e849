# OpenROAD: the CDL and areas of a routed design (hapflow::cdl runs it; the
# ORFS recipe's recipes/signoff.tcl sources it).
#   env HAP_ODB (routed database), HAP_CDL_MASTERS (kit + hap cell CDL),
#       HAP_CDL (out: the design's top subcircuit), HAP_AREA (out: Tcl dict:
#       die_w die_h die_area core_area (um, um2), cells: master -> count area
#       physical)
# Physical-only cells (fillers) are left out of the CDL: hapflow::lvs_netlist
# checks that none of them holds a device, so the layout has nothing the CDL
# lacks.
read_db $::env(HAP_ODB)
write_cdl -masters $::env(HAP_CDL_MASTERS) $::env(HAP_CDL)

set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
proc um2 {box dbu} { expr {double([$box dx]) * [$box dy] / $dbu / $dbu} }
set die [$block getDieArea]
set core [$block getCoreArea]
set area [dict create die_w [expr {double([$die dx]) / $dbu}] \
              die_h [expr {double([$die dy]) / $dbu}] \
              die_area [um2 $die $dbu] core_area [um2 $core $dbu]]
set cells [dict create]
foreach inst [$block getInsts] {
    set m [$inst getMaster]
    set a [expr {double([$m getWidth]) * [$m getHeight] / $dbu / $dbu}]
    dict update cells [$m getName] c {
        if {![info exists c]} { set c [dict create count 0 area 0.0 physical [expr {[$m isFiller] || [$m getType] eq "CORE_SPACER"}]] }
        dict incr c count
        dict set c area [expr {[dict get $c area] + $a}]
    }
}
dict set area cells $cells
set h [open $::env(HAP_AREA) w]; puts $h $area; close $h
puts "hap post: [dict size $cells] masters, die [dict get $area die_w] x [dict get $area die_h] um"
