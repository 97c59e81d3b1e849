# Step 12: the routed block.  block/run.tcl places and routes hap_ring (four
# hap_c2_1 stages with kit cells) with ORFS on ihp-sg13g2, then signs it off:
# OpenSTA on every corner, kit DRC and kit LVS of the merged GDS.  The run is
# reused while its inputs are unchanged (tests/92_spec may have made it).
source [file join $::t::root block checks.tcl]
set ::env(PDK) ihp-sg13g2
# fill cells are physical only: left out when netlists are compared
set ::blk_ignore {sg13g2_fill_* sg13g2_decap_*}

# --- the gates themselves, on synthetic input ----------------------------------
set ::blk_net {
    module m (a, y);
      input a; output y;
      wire n;
      sg13g2_inv_1 u1 (.A(a), .Y(n));
      hap_c2_1 u2 (.A(n), .B(a), .Z(y));
    endmodule
}
proc ::t::blk_variant {from to} {
    ::hapblock::parse_verilog [string map [list $from $to] $::blk_net]
}
::t::check "block gate: a netlist equals itself, fillers ignored" {
    set a [::hapblock::parse_verilog $::blk_net]
    set b [::t::blk_variant "endmodule" "sg13g2_fill_2 f1 ();\n endmodule"]
    ::hapblock::same_netlist $a $b $::blk_ignore
}
::t::must_fail "block gate: one connection moved fails" {
    ::hapblock::same_netlist [::hapblock::parse_verilog $::blk_net] [::t::blk_variant ".B(a)" ".B(n)"] $::blk_ignore
}
::t::must_fail "block gate: an added buffer fails" {
    ::hapblock::same_netlist [::hapblock::parse_verilog $::blk_net] \
        [::t::blk_variant "endmodule" "sg13g2_buf_1 b1 (.A(a), .X(y2));\n endmodule"] $::blk_ignore
}
::t::must_fail "block gate: a resized cell fails" {
    ::hapblock::same_netlist [::hapblock::parse_verilog $::blk_net] [::t::blk_variant sg13g2_inv_1 sg13g2_inv_2] $::blk_ignore
}
::t::must_fail "block gate: a removed instance fails" {
    ::hapblock::same_netlist [::hapblock::parse_verilog $::blk_net] \
        [::t::blk_variant "sg13g2_inv_1 u1 (.A(a), .Y(n));" ""] $::blk_ignore
}
::t::check "block gate: DRC count 0 passes" { ::hapblock::at_most "DRC errors" 0 0 }
::t::must_fail "block gate: DRC count 1 fails" { ::hapblock::at_most "DRC errors" 1 0 }
::t::must_fail "block gate: no DRC count fails" { ::hapblock::at_most "DRC errors" "" 0 }

::t::must_fail "block gate: a missing view stops run.tcl before the flow" {
    ::t::run tclsh block/run.tcl -views [file join $::t::build no_such_views] -out [file join $::t::build block_missing]
}

# --- the run -----------------------------------------------------------------
::t::check "block: run.tcl places, routes and signs off hap_ring" {
    set ::blk [::hapblock::ensure_run]
    expr 1
}
if {![info exists ::blk]} { return }
set ::blk_res [dict get $::blk results]

::t::check "block: the flow used the real hap_c2_1 views and Liberty" {
    set want [file join $::t::build views hap_c2_1]
    if {[dict get $::blk views] ne $want} { error "views [dict get $::blk views], want $want" }
    if {[dict get $::blk libdir] ne [file join $::t::root libs.ref hapcel lib]} { error "Liberty from [dict get $::blk libdir]" }
    set synth [::hapblock::slurp [file join [dict get $::blk flowlogs] 1_synth.log]]
    if {[string first "LEF file: $want/hap_c2_1.lef," $synth] < 0} { error "the flow did not read $want/hap_c2_1.lef" }
    set merge [::hapblock::slurp [file join [dict get $::blk flowlogs] 6_1_merge.log]]
    if {[string first $want/hap_c2_1.gds $merge] < 0} { error "merge did not read $want/hap_c2_1.gds" }
    expr 1
}

::t::check "block: the routed netlist is the input netlist (instances and connections)" {
    set a [::hapblock::parse_verilog [::hapblock::slurp [dict get $::blk netlist_in]]]
    set b [::hapblock::parse_verilog [::hapblock::slurp [dict get $::blk netlist_out]]]
    if {[llength [lsearch -all -inline [dict values [dict get $a insts]] {cell hap_c2_1 *}]] != 4} {
        error "the input netlist should hold four hap_c2_1"
    }
    ::hapblock::same_netlist $a $b $::blk_ignore
}

::t::check "block: detailed routing ran with the fixed seed, no violations or antenna violations left" {
    set log [::hapblock::slurp [file join [dict get $::blk flowlogs] 5_2_route.log]]
    if {![regexp "detailed_route .*-or_seed [dict get $::blk seed]" $log]} { error "no -or_seed [dict get $::blk seed]" }
    set counts [regexp -all -inline {Number of violations = (\d+)} $log]
    if {![llength $counts]} { error "no violation count in the route log" }
    ::hapblock::at_most "violations after detailed routing" [lindex $counts end] 0
    # antenna repair is off (it would add diodes): the check must find none
    set ant [regexp -all -inline {ANT-0002\] Found (\d+) net violations} $log]
    if {![llength $ant]} { error "no antenna check in the route log" }
    ::hapblock::at_most "antenna net violations" [lindex $ant end] 0
}

::t::check "block: OpenSTA reports a path through hap_c2_1 on every corner, slack met" {
    dict for {c r} [dict get $::blk sta corners] {
        foreach kind {max min} {
            if {![llength [dict get $r $kind hap]]} { error "$c $kind path avoids hap_c2_1: [dict get $r $kind pins]" }
            if {[dict get $r $kind slack] < 0} { error "$c $kind slack [dict get $r $kind slack]" }
        }
    }
    set log [::hapblock::slurp [dict get $::blk sta_log]]
    if {![regexp {u_stage\d/Z \(hap_c2_1\)} $log]} { error "no hap_c2_1 output pin in the path reports" }
    expr 1
}

::t::check "block: every C-element arc has a delay on every corner, slow above typ" {
    set arcs [dict create]
    dict for {c r} [dict get $::blk sta corners] {
        dict for {inst pins} [dict get $r arcs] {
            foreach pin {A B} {
                foreach tr {rise fall} {
                    if {![dict exists $pins $pin $tr] || [dict get $pins $pin $tr] <= 0} {
                        error "$c $inst $pin->Z $tr: no delay"
                    }
                    dict set arcs $inst $pin $tr $c [dict get $pins $pin $tr]
                }
            }
        }
    }
    if {[dict size $arcs] != 4} { error "arcs of [dict keys $arcs]" }
    dict for {inst pins} $arcs {
        dict for {pin trs} $pins {
            dict for {tr d} $trs {
                if {[dict get $d slow] <= [dict get $d typ]} { error "$inst $pin $tr: slow [dict get $d slow] <= typ [dict get $d typ]" }
            }
        }
    }
    expr 1
}

::t::check "block: kit DRC (run_drc.py --no_density) finds zero errors in the merged GDS" {
    ::hapblock::at_most "DRC errors" [dict get $::blk drc_total] 0
    expr {[dict get $::blk drc_rc] == 0 ? 1 : [error "kit_drc.py exit [dict get $::blk drc_rc]"]}
}

::t::check "block: kit LVS matches the merged GDS with the CDL of the routed database" {
    set s [::hapblock::slurp [dict get $::blk lvs_summary]]
    if {[dict get $::blk lvs_rc] != 0 || ![regexp -line {^kit_lvs: match$} $s]} { error "LVS:\n$s" }
    if {![regexp -line {^circuit hap_c2_1 / HAP_C2_1: Match} $s]} { error "hap_c2_1 not compared as a cell:\n$s" }
    expr 1
}

# numbers for the record (not gates)
puts "block: area [format %.1f [dict get $::blk area die_area]] um2 die, [format %.1f [dict get $::blk area core_area]] um2 core;\
 step times [dict get $::blk times]"
