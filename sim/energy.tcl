#!/usr/bin/env tclsh
# Energy bench (step 7): supply energy per output transition and per full
# two-phase (return-to-zero) cycle, leakage removed, cross-checked against the
# sum over switched nodes of C*V^2.
#   tclsh sim/energy.tcl ?-netlist F? ?-name TAG? ?-corners {typ slow}? ?-slew NS?
# Default: the extraction (pre_layout from spec.tcl `extracted`), or the hand
# CDL until it exists; slew: the spec's smallest; load: spec `sim load`.
# Exit status 1 when a cycle's energy and its C*V^2 sum differ by more than
# spec `sim cv2_rel_tol` (relative) and `sim cv2_abs_fj` (absolute).
source [file join [file dirname [info script]] common.tcl]

proc energy_print {r} {
    puts [format "%s %s: slew %.4g ns, load %.4g pF, VDD %.2f V, run %.1f s" \
              [dict get $r tag] [dict get $r corner] [dict get $r slew] [dict get $r load] \
              [dict get $r vdd] [dict get $r runtime_s]]
    foreach a {A_rise A_fall B_rise B_fall} {
        set d [dict get $r arc_$a]
        puts [format "  %s->Z %-4s delay %6.1f ps  slew %6.1f ps  energy %6.2f fJ" \
                  [string index $a 0] [string range $a 2 end] [expr {[dict get $d delay]*1e3}] \
                  [expr {[dict get $d slew]*1e3}] [dict get $d energy]]
    }
    set notes [lmap row [hapsim::cycle_table] {lindex $row 2}]
    for {set k 0} {$k < 8} {incr k} {
        puts [format "  phase %d %-24s %7.2f fJ  static %.3g W" $k [lindex $notes $k] [dict get $r e_$k] [lindex [dict get $r leak_w] $k]]
    }
    puts [format "  per Z transition: rise %.2f fJ, fall %.2f fJ; per full cycle %.2f fJ (A-completed %.2f, B-completed %.2f)" \
              [dict get $r e_rise] [dict get $r e_fall] [dict get $r e_cycle] [dict get $r e_cycle_0] [dict get $r e_cycle_1]]
    if {[dict exists $r cv2_0]} {
        foreach cyc {0 1} {
            puts [format "  cycle %d: supply %.2f fJ vs sum C*VDD*dV %.2f fJ (%+.1f %%)" $cyc \
                      [dict get $r e_cycle_$cyc] [dict get $r cv2_$cyc] \
                      [expr {100.0*([dict get $r e_cycle_$cyc]/[dict get $r cv2_$cyc]-1)}]]
            dict for {nd v} [dict get $r cv2_nodes_$cyc] {
                lassign $v c dv e
                puts [format "      %-12s C %6.3f fF  rise %5.3f V  %6.2f fJ" $nd $c $dv $e]
            }
        }
    }
}

proc energy_main {argv} {
    lassign [hapsim::dut_netlist] kind netlist
    set opts [dict create -netlist $netlist -name $kind -corners {typ slow} -slew "" -pre_layout ""]
    foreach {k v} $argv { dict set opts $k $v }
    set netlist [dict get $opts -netlist]
    set pl [dict get $opts -pre_layout]
    if {$pl eq "" && [string match *.pex.spice $netlist]} { set pl [hapsim::spec extracted pre_layout] }
    set bad 0
    foreach corner [dict get $opts -corners] {
        set r [hapsim::energy_run [dict get $opts -name] $netlist $corner $pl [dict get $opts -slew]]
        energy_print $r
        if {[dict exists $r cv2_0] && [catch {hapsim::cv2_gate $r} msg]} {
            puts "FAIL $msg"; incr bad
        }
    }
    return $bad
}

if {[info exists argv0] && [file tail $argv0] eq "energy.tcl"} {
    exit [expr {[energy_main $argv] > 0}]
}
