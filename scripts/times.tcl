#!/usr/bin/env tclsh
# Where the sign-off's time went: every step's wall time, per cell, from the
# progress records scripts/step.sh keeps (build/logs/times.txt; the latest
# run of a step counts), then the routed block's own flow steps when it ran.
#   tclsh scripts/times.tcl        (make times)
set root [file normalize [file join [file dirname [info script]] ..]]
set f [file join $root build logs times.txt]
if {![file exists $f]} { puts "times: nothing run yet (make first)"; exit 0 }
set h [open $f]; set lines [split [string trim [read $h]] \n]; close $h
set t {}
set steps {}
foreach l $lines {
    lassign $l cell step s
    dict set t $cell $step $s
    if {$step ni $steps} { lappend steps $step }
}
puts [format "%-12s %s %8s" cell [join [lmap s $steps {format %9s $s}] ""] total]
set grand 0.0
dict for {cell d} $t {
    set row {}
    set sum 0.0
    foreach s $steps {
        if {[dict exists $d $s]} {
            lappend row [format %9.1f [dict get $d $s]]
            set sum [expr {$sum + [dict get $d $s]}]
        } else { lappend row [format %9s -] }
    }
    set grand [expr {$grand + $sum}]
    puts [format "%-12s %s %8.1f" $cell [join $row ""] $sum]
}
puts [format "%-12s %s %8.1f s (summed; make -j runs them side by side)" all [string repeat " " [expr {9 * [llength $steps]}]] $grand]
set blk [file join $root build block summary.tcl]
if {[file exists $blk]} {
    set h [open $blk]; set d [read $h]; close $h
    puts "block steps (s): [dict get $d times]"
    puts "block flow steps (s): [dict get $d flow_steps]"
}
