#!/usr/bin/env tclsh
# Test driver: sources tests/NN_*.test.tcl in order (central cell first) and
# ends with the line `tests: N passed, M failed`.
source [file join [file dirname [info script]] lib.tcl]
set only [lindex $argv 0]
foreach f [lsort [glob -directory [file dirname [info script]] *.test.tcl]] {
    if {$only ne "" && ![string match *$only* [file tail $f]]} continue
    puts "== [file tail $f]"; flush stdout
    if {[catch {source $f} err]} {
        incr ::t::fail; puts "FAIL [file tail $f] (did not finish): $err"
    }
}
puts "tests: $::t::pass passed, $::t::fail failed"
exit [expr {$::t::fail > 0}]
