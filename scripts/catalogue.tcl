#!/usr/bin/env tclsh
# The cell catalogue from the shell (the Makefile, CI, users):
#   tclsh scripts/catalogue.tcl cells ?central|other|all?   cell names, one line
#   tclsh scripts/catalogue.tcl check CELL                   CELL, or an error naming the catalogue
#   tclsh scripts/catalogue.tcl family|drive|pins CELL       one field
#   tclsh scripts/catalogue.tcl table                        the catalogue, a family a line
source [file join [file dirname [file normalize [info script]]] .. tcl hap logic.tcl]
lassign $argv cmd arg
if {[catch {
    switch -- $cmd {
        cells  { puts [hap::cell_list [expr {$arg eq "" ? "all" : $arg}]] }
        check  { hap::cell_info $arg; puts $arg }
        family { puts [dict get [hap::cell_info $arg] family] }
        drive  { puts [dict get [hap::cell_info $arg] drive] }
        pins   { puts [dict get [hap::cell_info $arg] pins] }
        table  { puts [hap::catalogue_table] }
        default { error "usage: catalogue.tcl cells|check|family|drive|pins|table ?ARG?" }
    }
} err]} {
    puts stderr "catalogue: $err"
    exit 1
}
