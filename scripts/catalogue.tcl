#!/usr/bin/env tclsh
# The cell catalogue from the shell (the Makefile, CI, users):
#   tclsh scripts/catalogue.tcl cells ?central|other|all?   cell names, one line
#   tclsh scripts/catalogue.tcl check CELL...                the cells, or an error naming the catalogue
#   tclsh scripts/catalogue.tcl family|drive|pins CELL       one field
#   tclsh scripts/catalogue.tcl table                        the catalogue, a family a line
source [file join [file dirname [file normalize [info script]]] .. tcl hap logic.tcl]
set args [lassign $argv cmd]
set arg [lindex $args 0]
if {[catch {
    switch -- $cmd {
        cells  { puts [hap::cell_list [expr {$arg eq "" ? "all" : $arg}]] }
        check  {
            if {![llength $args]} { error "check: no cell named" }
            foreach c $args { hap::cell_info $c }
            puts [join $args]
        }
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
