# Step 7, for every cell of the stage
# (tcl/hap/FAMILY.tcl): supply energy per output edge and per full cycle
# (hap::cycle, leakage removed) at typ and slow, cross-checked against the sum
# of C*V^2 over the switched nodes; the summary table holds each cell and its
# kit neighbour.  Benches: sim/energy.tcl, sim/kitref.tcl, scripts/summary.tcl.
source [file join $::t::root sim kitref.tcl]

set e_rel [hapsim::spec sim cv2_rel_tol]
set e_abs [hapsim::spec sim cv2_abs_fj]

if {[::t::once]} {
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
}

if {[::t::once]} {
    # the static-power gate: each phase within 1 uW either side, the cycle's mean positive
    foreach {ws verdict what} {
        {1.0e-9 0.9999e-6} pass "a phase just under 1 uW"
        {1.0e-9 1.0001e-6} fail "a phase just over 1 uW"
        {2.0e-8 -0.9999e-6 1.0e-6} pass "a phase just above -1 uW"
        {2.0e-8 -1.0001e-6 0.9999e-6 1.0e-6} fail "a phase just below -1 uW"
        {2.0e-8 -1.9e-8} pass "a mean just above 0"
        {2.0e-8 -2.0e-8} fail "a mean of 0"
        {-1.0e-9 -2.0e-9} fail "every phase negative"
    } {
        set script [list hapsim::static_gate $ws]
        if {$verdict eq "fail"} {
            ::t::must_fail "energy: static gate fails $what ($ws W)" $script "static*"
        } else {
            ::t::check "energy: static gate passes $what ($ws W)" $script
        }
    }
}

set e_cells {}
# the stage's cells (tests/run.tcl; every cell when this file runs alone)
foreach cell [::t::cells] {
    ::t::check "energy: $cell views are made" {
        ::t::cell_views $cell
        expr 1
    }
    lassign [hapsim::dut_netlist $cell] e_kind e_netlist
    ::t::check "energy: $cell: the netlist under test is the extraction" {
        expr {$e_kind eq "pex" ? 1 : [error "got the $e_kind netlist"]}
    }
    if {$e_kind ne "pex"} continue
    lappend e_cells $cell
    set e_pl [hapsim::spec extracted pre_layout]
    foreach corner {typ slow} {
        set r {}
        ::t::check "energy: $cell $corner supply energy per cycle matches sum C*V^2" {
            set r [hapsim::energy_run $cell pex $e_netlist $corner $e_pl]
            hapsim::cv2_gate $r
        }
        if {$r eq ""} continue
        # one cycle per input; in it the output moves at every edge the
        # function gives (once up and once down for a C-element, twice each
        # for an XOR, whose every input edge moves it)
        ::t::check "energy: $cell $corner cycle moves the output at each edge its function gives" {
            set n [llength [dict get [hapsim::cell_pins $cell] inputs]]
            set exp [hapsim::expected $cell [hapsim::cycle_table $cell]]
            set want_up 0; set want_down 0
            foreach a [lrange $exp 0 end-1] b [lrange $exp 1 end] {
                if {$b > $a} { incr want_up } elseif {$b < $a} { incr want_down }
            }
            set ups [lsearch -all [lmap a [dict get $r arcs] {dict get $a out}] rise]
            set downs [lsearch -all [lmap a [dict get $r arcs] {dict get $a out}] fall]
            expr {$want_up >= $n && [llength $ups] == $want_up && [llength $downs] == $want_down
                  && [llength [dict get $r cycles]] == $n
                  ? 1 : [error "arcs [dict get $r arcs], cycles [dict get $r cycles]"]}
        }
        ::t::check "energy: $cell $corner output rise costs at least the load's C*V^2" {
            set cv2 [expr {[dict get $r load]*1e-12 * [dict get $r vdd]**2 * 1e15}]
            foreach a [dict get $r arcs] {
                if {[dict get $a out] eq "rise" && [dict get $a energy] < $cv2} {
                    error "[dict get $a pin] rise [dict get $a energy] < $cv2 fJ"
                }
            }
            expr {[dict get $r e_fall] > 0}
        }
        ::t::check "energy: $cell $corner static power is leakage-sized (|w| <= 1 uW, mean over the cycle > 0)" {
            hapsim::static_gate [dict get $r leak_w]
        }
        ::t::check "energy: $cell $corner delays and slews are positive and under a phase" {
            foreach a [dict get $r arcs] {
                foreach k {delay slew} {
                    set v [dict get $a $k]
                    if {$v <= 0 || $v >= [dict get $r phase]} { error "[dict get $a pin] $k $v ns" }
                }
            }
            expr 1
        }
        # A factor of 2 anywhere -- the energy, or 1/2 C V^2 per cycle -- breaks the gate.
        foreach {what m ref} [list "twice the energy" [expr {2*[dict get $r e_cycle_0]}] [dict get $r cv2_0] \
                                  "half the energy" [expr {0.5*[dict get $r e_cycle_0]}] [dict get $r cv2_0] \
                                  "1/2 C*V^2 per cycle" [dict get $r e_cycle_0] [expr {0.5*[dict get $r cv2_0]}]] {
            ::t::must_fail "energy: $cell $corner $what fails the C*V^2 gate" \
                [list hapsim::tol_gate $m $ref $e_rel $e_abs] "*differs by*limit*"
        }
    }
}

if {[llength $e_cells]} {
    ::t::check "energy: the summary has each cell and its kit neighbour, figures at typ and slow" {
        set out [::t::run tclsh scripts/summary.tcl {*}$e_cells]
        set lines [split $out \n]
        foreach cell $e_cells {
            set i [lsearch -regexp $lines "^$cell "]
            if {$i < 0} { error "no row for $cell:\n$out" }
            set kname [dict get [hapsim::cell_pins $cell] kitref name]
            if {![string match "  $kname *" [lindex $lines $i+1]]} { error "no kit row under $cell:\n$out" }
            foreach l [lrange $lines $i $i+1] {
                if {![regexp {\m\d+ / \d+\s+[0-9.]+ / [0-9.]+\s*$} $l]} { error "no delay/energy figures: $l" }
            }
        }
        foreach l $lines {
            if {[string length $l] > 100} { error "wider than 100 columns: $l" }
        }
        expr 1
    }
}
