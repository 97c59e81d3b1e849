#!/usr/bin/env tclsh
# Function bench (step 6): the transistor netlist against the Verilog model,
# sample by sample, from one stimulus table.  Any mismatch exits non-zero.
#   tclsh sim/func.tcl ?-netlist F? ?-name TAG? ?-corners {typ slow}? ?-pre_layout N|schematic?
# Default netlist: build/views/hap_c2_1/hap_c2_1.pex.spice (pre_layout from
# spec.tcl `extracted`), or the hand CDL until the extraction exists.
# -netlist kit (kit_pex) runs the kit-gate reference C-element, schematic (extracted).
source [file join [file dirname [info script]] common.tcl]

proc func_main {argv} {
    lassign [hapsim::dut_netlist] kind netlist
    set opts [dict create -netlist $netlist -name $kind -corners {typ slow} -pre_layout ""]
    foreach {k v} $argv { dict set opts $k $v }
    set netlist [dict get $opts -netlist]
    set pl [dict get $opts -pre_layout]
    if {$pl eq ""} {
        # extracted netlists get the spec's choice; schematic ones keep the kit default
        set pl [expr {[string match *.pex.spice $netlist] || [string match *.ext.spice $netlist]
                      ? [hapsim::spec extracted pre_layout] : ""}]
    } elseif {$pl eq "schematic"} { set pl "" }
    set fails 0
    foreach corner [dict get $opts -corners] {
        set t0 [clock milliseconds]
        if {[catch {hapsim::func_check [dict get $opts -name] $netlist $corner $pl} res]} {
            puts "FAIL function [dict get $opts -name] $corner: $res"
            incr fails
        } else {
            set n [llength [dict get $res rows]]
            foreach w [lsort -unique [dict get $res warnings]] { puts "     ngspice: $w" }
            puts "ok   function [dict get $opts -name] $corner: $n samples match the Verilog model\
                  ([format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s, [dict get $res dir])"
        }
    }
    return $fails
}

if {[info exists argv0] && [file tail $argv0] eq "func.tcl"} {
    exit [expr {[func_main $argv] > 0}]
}
