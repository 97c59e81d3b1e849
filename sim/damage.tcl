#!/usr/bin/env tclsh
# Damage check for the function bench: a layout with a node cut must fail it.
#   tclsh sim/damage.tcl ?GDS ...?      extract each GDS with Magic (same
#       commands as the views) and run the function bench at typ on it
#   tclsh sim/damage.tcl -handcut       cut nodes in a copy of the extracted
#       netlist instead (before build/damage/ exists)
# Default GDS list: build/damage/*.gds.  Prints one line per case: "caught"
# when the function bench fails (Z mismatch, or a gate left floating),
# "missed" when it passes (damage only DRC/LVS can see).
# Exit status: 1 if a node-cut case (name contains "cut") is missed.
source [file join [file dirname [info script]] common.tcl]

# Top structures of a GDS (defined, never referenced), read from the stream.
proc gds_top_cells {file} {
    set f [open $file rb]; set data [read $f]; close $f
    set pos 0; set n [string length $data]
    set defined {}; set used {}
    while {$pos + 4 <= $n} {
        binary scan $data @${pos}SuSu len rec
        if {$len < 4} break
        if {$rec == 0x0606 || $rec == 0x1206} {
            set s [string trimright [string range $data [expr {$pos+4}] [expr {$pos+$len-1}]] "\0"]
            if {$rec == 0x0606} { lappend defined $s } else { lappend used $s }
        }
        if {$rec == 0x0400} break
        incr pos $len
    }
    return [lmap s $defined {expr {$s in $used ? [continue] : $s}}]
}

# cut_netlist SRC DST KIND: a copy of SRC with one inner connection cut.
#   core:     the output inverter's gate no longer reaches the core's node
#   feedback: the core's Z-gated devices no longer see Z
proc cut_netlist {src dst kind} {
    set f [open $src]; set text [read $f]; close $f
    set out {}
    set cutnode ""
    # the output inverter: MOS whose drain or source is Z
    foreach l [hapsim::spice_lines $text] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] > 5 && [hapsim::is_mos_model [lindex $w 5]] && [string equal -nocase [lindex $w 2] Z] == 0
            && ([string equal -nocase [lindex $w 1] Z] || [string equal -nocase [lindex $w 3] Z])} {
            set cutnode [lindex $w 2]
        }
    }
    foreach l [hapsim::spice_lines $text] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] > 5 && [hapsim::is_mos_model [lindex $w 5]]} {
            set g [lindex $w 2]
            set isinv [expr {[string equal -nocase [lindex $w 1] Z] || [string equal -nocase [lindex $w 3] Z]}]
            if {$kind eq "core" && $isinv && $g eq $cutnode} { lset w 2 ${g}_cut; set l [join $w] }
            if {$kind eq "feedback" && !$isinv && [string equal -nocase $g Z]} { lset w 2 z_cut; set l [join $w] }
        }
        lappend out $l
    }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts $f [join $out \n]; close $f
    return $dst
}

# damage_case NAME NETLIST: run the function bench at typ; returns
# {caught MESSAGE} when it fails with a mismatch or a floating gate,
# {missed ""} when it passes,
# {error MESSAGE} when the bench could not run.
proc damage_case {name netlist {lint 1}} {
    set pl [hapsim::spec extracted pre_layout]
    if {[catch {hapsim::func_check damage_$name $netlist typ $pl "" $lint} msg]} {
        if {[string match "function mismatch*" $msg] || [string match "floating gate*" $msg]} {
            return [list caught $msg]
        }
        return [list error $msg]
    }
    return [list missed ""]
}

proc damage_main {argv} {
    set cases {}
    if {[lindex $argv 0] eq "-handcut"} {
        set pex [dict get [hapsim::cell_paths] pex]
        if {![file exists $pex]} { error "no $pex to cut" }
        foreach kind {core feedback} {
            dict set cases cut_$kind [cut_netlist $pex [file join $hapsim::build sim damage handcut_$kind.spice] $kind]
        }
    } else {
        set gdss $argv
        if {![llength $gdss]} { set gdss [lsort [glob -nocomplain [file join $hapsim::build damage *.gds]]] }
        foreach gds $gdss {
            set name [file rootname [file tail $gds]]
            set tops [gds_top_cells $gds]
            if {[llength $tops] != 1} { error "$gds: expected one top cell, found: $tops" }
            dict set cases $name [hapsim::magic_extract $gds [lindex $tops 0] \
                                      [file join $hapsim::build sim damage $name]]
        }
    }
    set missed 0
    dict for {name nl} $cases {
        lassign [damage_case $name $nl] verdict msg
        set first [lindex [split $msg \n] [expr {[string match "floating*" $msg] ? 0 : 1}]]
        puts [format "%-7s %-28s %s" $verdict $name $first]
        if {$verdict ne "caught" && [string match *cut* $name]} { incr missed }
    }
    return $missed
}

if {[info exists argv0] && [file tail $argv0] eq "damage.tcl"} {
    exit [expr {[damage_main $argv] > 0}]
}
