#!/usr/bin/env tclsh
# hap_c2_1 against the same C-element built from kit gates (2x sg13g2_a21oi_1
# + 2x sg13g2_inv_1, wiring in common.tcl: hapsim::kitref_netlist), at the
# spec's smallest slew and the spec `sim load`, typ and slow.
#   tclsh sim/kitref.tcl ?-corners {typ slow}? ?-force 1?
# Runs what is missing or stale, prints the table and writes it to
# reports/c2_compare.txt.  sim/summary.tcl prints the same table.
source [file join [file dirname [info script]] common.tcl]

# The designs compared: tag, netlist, pre_layout, label.
proc compare_designs {} {
    set p [hapsim::cell_paths]
    set pl [hapsim::spec extracted pre_layout]
    set out [list [list kit kit "" "kit a21oi/inv C (schematic)"] \
                  [list kit_pex kit_pex $pl "kit a21oi/inv C (extracted, pre_layout=$pl)"] \
                  [list cdl [dict get $p cdl] "" "hap_c2_1 (schematic CDL)"]]
    if {[file exists [dict get $p pex]]} {
        lappend out [list pex [dict get $p pex] [hapsim::spec extracted pre_layout] \
                         "hap_c2_1 (extracted, pre_layout=[hapsim::spec extracted pre_layout])"]
    }
    return $out
}

# A saved result is reused when it is newer than its netlist and the bench
# code and was made with the same settings.
proc cached_energy {tag netlist corner pl force} {
    set file [file join $hapsim::build sim energy_${tag}_$corner result.tcl]
    set slew [lindex [hapsim::spec char slews] 0]
    if {!$force && [file exists $file]} {
        set deps [list [file join $hapsim::root spec.tcl] [file join $hapsim::root sim common.tcl]]
        if {$netlist ni {kit kit_pex}} { lappend deps $netlist }
        set fresh 1
        foreach d $deps { if {[file mtime $d] > [file mtime $file]} { set fresh 0 } }
        set r [hapsim::load_result $file]
        if {$fresh && [dict get $r pre_layout] eq $pl && [dict get $r slew] == $slew
            && [dict get $r load] == [hapsim::spec sim load]} { return $r }
    }
    return [hapsim::energy_run $tag $netlist $corner $pl $slew]
}

# Cell area from a LEF SIZE (um^2).
proc lef_area {lef macro} {
    set f [open $lef]; set t [read $f]; close $f
    # (all quantifiers greedy: Tcl regexps take one greediness for the whole)
    set i [string first "MACRO $macro\n" $t]
    if {$i < 0} { set i [string first "MACRO $macro " $t] }
    if {$i < 0 || ![regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $t -> w h]} {
        error "no SIZE for $macro in $lef"
    }
    return [list $w $h [expr {$w * $h}]]
}
proc areas {} {
    set klef [file join $hapsim::kit libs.ref sg13g2_stdcell lef sg13g2_stdcell.lef]
    lassign [lef_area $klef sg13g2_a21oi_1] aw ah aa
    lassign [lef_area $klef sg13g2_inv_1] iw ih ia
    set res [dict create kit [expr {2*$aa + 2*$ia}] \
                 kit_note "2x a21oi_1 ${aw}x$ah + 2x inv_1 ${iw}x$ih (LEF SIZE)"]
    set hlef [dict get [hapsim::cell_paths] lef]
    if {[file exists $hlef]} {
        lassign [lef_area $hlef hap_c2_1] w h a
        dict set res hap $a
        dict set res hap_note "hap_c2_1 ${w}x$h (LEF SIZE)"
    }
    return $res
}

proc compare_table {corners force} {
    set ar [areas]
    set lines {}
    lappend lines "C-element comparison: hap_c2_1 vs the kit-gate C-element (2x sg13g2_a21oi_1 + 2x sg13g2_inv_1)."
    lappend lines "schematic: pre-layout netlists (kit: libs.ref spice; hap: the hand CDL).  extracted: Magic extraction"
    lappend lines "of the GDS (kit cells: each gate extracted alone, wires between the four gates ideal)."
    lappend lines [format "Input slew %.4g ns (%g-%g %%), load %g fF, delays at %g %%; energy = VDD supply per Z transition, leakage removed, incl. load." \
                       [lindex [hapsim::spec char slews] 0] [expr {100*[hapsim::spec char slew_lo]}] \
                       [expr {100*[hapsim::spec char slew_hi]}] [expr {1e3*[hapsim::spec sim load]}] \
                       [expr {100*[hapsim::spec char delay_th]}]]
    lappend lines [format "%-5s %-42s %8s %8s %8s %8s %7s %7s %7s %7s" corner design \
                       "A->Z r" "A->Z f" "B->Z r" "B->Z f" "E rise" "E fall" "E cycle" "area"]
    lappend lines [format "%-5s %-42s %8s %8s %8s %8s %7s %7s %7s %7s" "" "" ps ps ps ps fJ fJ fJ um2]
    foreach corner $corners {
        foreach d [compare_designs] {
            lassign $d tag nl pl label
            set r [cached_energy $tag $nl $corner $pl $force]
            set area [expr {[string match kit* $tag] ? [dict get $ar kit] : ([dict exists $ar hap] ? [dict get $ar hap] : "-")}]
            lappend lines [format "%-5s %-42s %8.1f %8.1f %8.1f %8.1f %7.2f %7.2f %7.2f %7s" $corner $label \
                {*}[lmap a {A_rise A_fall B_rise B_fall} {expr {[dict get $r arc_$a delay]*1e3}}] \
                [dict get $r e_rise] [dict get $r e_fall] [dict get $r e_cycle] \
                [expr {[string is double -strict $area] ? [format %.2f $area] : $area}]]
        }
    }
    lappend lines "Area: [dict get $ar kit_note][expr {[dict exists $ar hap_note] ? "; [dict get $ar hap_note]" : ""}]."
    lappend lines "E cycle: one A,B rise then fall (two Z transitions and two non-switching input edges), mean of the A- and B-completed cycles."
    # the C*V^2 cross-check of the hap rows: supply energy per cycle against
    # sum C*VDD*dV over the settled rises (C*V^2 per full-swing node, not 1/2)
    set xs {}
    foreach corner $corners {
        foreach d [compare_designs] {
            lassign $d tag nl pl label
            if {[string match kit* $tag]} continue
            set r [cached_energy $tag $nl $corner $pl 0]
            lappend xs [format "%s %s %.1f/%.1f fJ (%+.0f %%), %.1f/%.1f fJ (%+.0f %%)" $corner $tag \
                [dict get $r e_cycle_0] [dict get $r cv2_0] [expr {100*([dict get $r e_cycle_0]/[dict get $r cv2_0]-1)}] \
                [dict get $r e_cycle_1] [dict get $r cv2_1] [expr {100*([dict get $r e_cycle_1]/[dict get $r cv2_1]-1)}]]
        }
    }
    lappend lines "Cross-check, supply energy per cycle / sum C*VDD*dV (A-, B-completed; gate +-[expr {round(100*[hapsim::spec sim cv2_rel_tol])}] %):"
    lappend lines "  [join $xs "\n  "]"
    return [join $lines \n]
}

if {[info exists argv0] && [file tail $argv0] eq "kitref.tcl"} {
    set opts [dict create -corners {typ slow} -force 1]
    foreach {k v} $argv { dict set opts $k $v }
    set t0 [clock milliseconds]
    set table [compare_table [dict get $opts -corners] [dict get $opts -force]]
    puts $table
    set f [open [file join $hapsim::root reports c2_compare.txt] w]; puts $f $table; close $f
    puts "written reports/c2_compare.txt ([format %.1f [expr {([clock milliseconds]-$t0)/1000.0}]] s)"
}
