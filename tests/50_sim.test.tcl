# Step 6: hap_c2_1's extracted netlist behaves as its Verilog model at typ and
# slow, sample by sample; node cuts make it fail.  Benches: sim/func.tcl,
# sim/damage.tcl.  The views and the damaged copies are made here, so this
# file runs on its own and never falls back to the schematic.
source [file join $::t::root sim damage.tcl]

::t::damage
set sim_pl [hapsim::spec extracted pre_layout]
lassign [hapsim::dut_netlist] sim_kind sim_netlist
::t::check "sim: the netlist under test is the extraction" {
    expr {$sim_kind eq "pex" ? 1 : [error "got the $sim_kind netlist"]}
}
::t::check "sim: the damaged copies include an inner node cut" {
    expr {[llength [glob -nocomplain [file join $::t::build damage *cut*.gds]]] > 0}
}

::t::check "sim: spec says which pre_layout extracted netlists get" {
    expr {$sim_pl in {0 1}}
}

# the level gate that turns Z's voltage into a logic value (absolute limits)
foreach {v want} {0.1199 0 0.1201 x 1.0799 x 1.0801 1} {
    ::t::check "sim: Z level at $v V of 1.2 V reads $want" {
        expr {[hapsim::logic_level $v 1.2] eq $want}
    }
}

foreach corner {typ slow} {
    ::t::check "sim: $sim_kind netlist matches the Verilog model at $corner" {
        set pl [expr {$sim_kind eq "pex" ? $sim_pl : ""}]
        set r [hapsim::func_check $sim_kind $sim_netlist $corner $pl]
        # a clean run: no singular matrix or other ngspice warning
        if {[llength [dict get $r warnings]]} { error "ngspice warnings: [dict get $r warnings]" }
        expr 1
    }
}

if {$sim_kind eq "pex"} {
    ::t::check "sim: every MOS card of the extracted deck carries pre_layout=$sim_pl" {
        set f [open [file join $::t::build sim func_pex_typ dut.spice]]; set t [read $f]; close $f
        set n 0
        foreach l [split $t \n] {
            set w [regexp -all -inline {\S+} $l]
            if {[llength $w] > 5 && [hapsim::is_mos_model [lindex $w 5]]} {
                if {[lsearch -exact $w pre_layout=$sim_pl] < 0} { error "no pre_layout=$sim_pl: $l" }
                incr n
            }
        }
        expr {$n > 0}
    }
}

::t::check "sim: kit-gate reference C-element matches the Verilog model at typ" {
    dict exists [hapsim::func_check kit kit typ] rows
}

# A model that is not a C-element must not be taken as the reference.
::t::must_fail "sim: an OR gate as the Verilog model is refused" {
    set d [file join $::t::build sim tests]
    file mkdir $d
    set f [open [file join $d bad_model.v] w]
    puts $f "module hap_c2_1 (Z, A, B); output Z; input A, B; assign Z = A | B; endmodule"
    close $f
    hapsim::func_check badmodel $sim_netlist typ [expr {$sim_kind eq "pex" ? $sim_pl : ""}] \
        [file join $d bad_model.v]
} "Verilog model * is not a C-element*"

# Damage: an inner node cut must show as a function mismatch (not as a bench
# that could not run).  Hand cuts of the extraction always; the lead's
# build/damage/*cut*.gds (extracted with Magic) when they exist.
# A hand cut leaves a gate floating: the netlist check names it, and with
# that check off the simulation itself shows the wrong Z.
if {$sim_kind eq "pex"} {
    foreach kind {core feedback} {
        set nl [cut_netlist $sim_netlist [file join $::t::build sim damage handcut_$kind.spice] $kind]
        ::t::check "sim: hand-cut $kind node is refused as a floating gate" {
            lassign [damage_case cut_$kind $nl] verdict msg
            string match "floating gate*" $msg
        }
        ::t::check "sim: hand-cut $kind node gives a wrong Z in simulation" {
            lassign [damage_case cut_$kind $nl 0] verdict msg
            if {$verdict ne "caught"} { error "$verdict: $msg" }
            string match "function mismatch*" $msg
        }
    }
}
::t::check "sim: the extracted cell has no floating gate" {
    set info [hapsim::prep_netlist $sim_netlist [file join $::t::build sim tests lint.spice] $sim_pl]
    expr {[dict size [hapsim::floating_gates $info]] == 0}
}
foreach gds [lsort [glob -nocomplain [file join $::t::build damage *cut*.gds]]] {
    set name [file rootname [file tail $gds]]
    ::t::check "sim: damaged layout $name fails the function bench" {
        set tops [gds_top_cells $gds]
        if {[llength $tops] != 1} { error "top cells: $tops" }
        set nl [hapsim::magic_extract $gds [lindex $tops 0] [file join $::t::build sim damage $name]]
        lassign [damage_case $name $nl] verdict msg
        if {$verdict ne "caught"} { error "$verdict: $msg" }
        expr 1
    }
}
