#!/usr/bin/env tclsh
# Writes a design's SDC from spec.tcl's `sdc` and `limits` keys:
#   tclsh flow/sdc.tcl OUT.sdc
# Nothing in it names a port or a design: a virtual clock times every port
# (the hap_fifo block has no clock pin), so the handshake paths through the
# C-elements are reported port to port.
source [file join [file dirname [file normalize [info script]]] .. spec.tcl]

proc hap_sdc_text {spec} {
    set s [dict get $spec sdc]
    set l [dict get $spec limits]
    set clk [dict get $s clock_name]
    return [join [list \
        "# Written by flow/sdc.tcl from spec.tcl: edit spec.tcl, not this file." \
        "create_clock -name $clk -period [dict get $s clock_period]" \
        "set_clock_uncertainty [dict get $s clock_uncertainty] \[get_clocks $clk\]" \
        "set_input_delay [dict get $s input_delay] -clock $clk \[all_inputs\]" \
        "set_output_delay [dict get $s output_delay] -clock $clk \[all_outputs\]" \
        "set_input_transition [dict get $s input_transition] \[all_inputs\]" \
        "set_load [dict get $s load] \[all_outputs\]" \
        "set_max_transition [dict get $l max_transition] \[current_design\]" \
        "set_max_capacitance [dict get $l max_capacitance] \[current_design\]" \
        ] \n]\n
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 1} { puts stderr "usage: tclsh flow/sdc.tcl OUT.sdc"; exit 2 }
    set out [lindex $argv 0]
    file mkdir [file dirname $out]
    set h [open $out w]; puts -nonewline $h [hap_sdc_text $::hapspec]; close $h
}
