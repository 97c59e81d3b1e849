#!/usr/bin/env tclsh
# Summary figures for `make summary`: the hap_c2_1 vs kit-gate C-element
# table (delays, energies, area), from build/sim results; missing or stale
# results are simulated first (a few seconds each, single-threaded).
#   tclsh sim/summary.tcl ?typ slow?
source [file join [file dirname [info script]] kitref.tcl]
set corners [expr {[llength $argv] ? $argv : {typ slow}}]
puts [compare_table $corners 0]
