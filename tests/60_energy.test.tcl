# Step 7: hap_c2_1's supply energy per Z transition and per full two-phase
# cycle (leakage removed) at typ and slow, cross-checked against the sum of
# C*V^2 over its switched nodes; the kit-gate comparison table builds.
# Benches: sim/energy.tcl, sim/kitref.tcl, sim/summary.tcl.
source [file join $::t::root sim kitref.tcl]

set e_rel [hapsim::spec sim cv2_rel_tol]
set e_abs [hapsim::spec sim cv2_abs_fj]

# The gate itself, on synthetic numbers: |m - r| <= max(rel*|r|, abs).
# Relative kind (r = 100 fJ, where rel*r is the larger limit):
foreach {m verdict} [list [expr {100*(1+$e_rel)+1e-3}] fail [expr {100*(1+$e_rel)-1e-3}] pass \
                         [expr {100*(1-$e_rel)-1e-3}] fail [expr {100*(1-$e_rel)+1e-3}] pass] {
    set m [format %.4f $m]
    set script [list hapsim::tol_gate $m 100.0 $e_rel $e_abs]
    if {$verdict eq "fail"} {
        ::t::must_fail "energy gate: $m fJ vs 100 fJ fails (relative limit)" $script "*differs by*limit*"
    } else {
        ::t::check "energy gate: $m fJ vs 100 fJ passes (relative limit)" $script
    }
}
# Absolute kind (r small enough that abs is the larger limit):
set r_small [format %.4f [expr {0.5 * $e_abs / $e_rel}]]
foreach {m verdict} [list [expr {$r_small+$e_abs+1e-4}] fail [expr {$r_small+$e_abs-1e-4}] pass \
                         [expr {$r_small-$e_abs-1e-4}] fail [expr {$r_small-$e_abs+1e-4}] pass] {
    set m [format %.4f $m]
    set script [list hapsim::tol_gate $m $r_small $e_rel $e_abs]
    if {$verdict eq "fail"} {
        ::t::must_fail "energy gate: $m fJ vs $r_small fJ fails (absolute limit)" $script "*differs by*limit*"
    } else {
        ::t::check "energy gate: $m fJ vs $r_small fJ passes (absolute limit)" $script
    }
}

lassign [hapsim::dut_netlist] e_kind e_netlist
set e_pl [expr {$e_kind eq "pex" ? [hapsim::spec extracted pre_layout] : ""}]
foreach corner {typ slow} {
    set res($corner) {}
    ::t::check "energy: $e_kind $corner supply energy per cycle matches sum C*V^2" {
        set res($corner) [hapsim::energy_run $e_kind $e_netlist $corner $e_pl]
        hapsim::cv2_gate $res($corner)
    }
    if {$res($corner) eq ""} continue
    set r $res($corner)
    ::t::check "energy: $e_kind $corner Z rise costs at least the load's C*V^2" {
        set cv2 [expr {[dict get $r load]*1e-12 * [dict get $r vdd]**2 * 1e15}]
        foreach a {A_rise B_rise} {
            if {[dict get $r arc_$a energy] < $cv2} { error "$a [dict get $r arc_$a energy] < $cv2 fJ" }
        }
        expr {[dict get $r e_fall] > 0}
    }
    ::t::check "energy: $e_kind $corner static power is leakage-sized (0..1 uW)" {
        foreach w [dict get $r leak_w] { if {$w <= 0 || $w > 1e-6} { error "static $w W" } }
        expr 1
    }
    # A factor of 2 anywhere -- the energy, or 1/2 C V^2 per cycle -- breaks the gate.
    foreach {what m ref} [list "twice the energy" [expr {2*[dict get $r e_cycle_0]}] [dict get $r cv2_0] \
                              "half the energy" [expr {0.5*[dict get $r e_cycle_0]}] [dict get $r cv2_0] \
                              "1/2 C*V^2 per cycle" [dict get $r e_cycle_0] [expr {0.5*[dict get $r cv2_0]}]] {
        ::t::must_fail "energy: $corner $what fails the C*V^2 gate" \
            [list hapsim::tol_gate $m $ref $e_rel $e_abs] "*differs by*limit*"
    }
}

::t::check "energy: summary table has the kit reference and hap_c2_1 at typ and slow" {
    set out [::t::run tclsh sim/summary.tcl]
    foreach corner {typ slow} {
        if {![regexp -line "^$corner +kit .*" $out]} { error "no kit row at $corner:\n$out" }
        if {![regexp -line "^$corner +hap_c2_1 .*" $out]} { error "no hap row at $corner:\n$out" }
    }
    expr 1
}
