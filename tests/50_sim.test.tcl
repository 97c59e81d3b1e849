# Step 6, for every cell of the catalogue whose generator exists
# (tcl/hap/FAMILY.tcl): the extracted netlist behaves as the cell's Verilog
# model at typ and slow on the catalogue's tour, sample by sample, and so does
# its kit neighbour; the model itself follows the catalogue; node cuts and
# swapped pins make the bench fail.  Benches: sim/func.tcl, sim/damage.tcl.
# The views and the damaged copies are made here, so this file runs on its
# own and never falls back to the schematic.
source [file join $::t::root sim damage.tcl]

set sim_pl [hapsim::spec extracted pre_layout]
if {[::t::once]} {
    ::t::check "sim: spec says which pre_layout extracted netlists get" {
        expr {$sim_pl in {0 1}}
    }
    # the level gate that turns the output's voltage into a logic value (absolute limits)
    foreach {v want} {0.1199 0 0.1201 x 1.0799 x 1.0801 1} {
        ::t::check "sim: output level at $v V of 1.2 V reads $want" {
            expr {[hapsim::logic_level $v 1.2] eq $want}
        }
    }
}

# The stage's cells (tests/run.tcl; every cell when this file runs alone).
proc ::t::stage_or_all {} {
    return [expr {$::t::stage eq "" ? [hap::cell_list] : $::t::stage_cells}]
}
# The model the bench makes from the catalogue while cells/CELL/CELL.v is
# missing follows the catalogue (the bench holds any model to it).
foreach cell [::t::stage_or_all] {
    ::t::check "sim: $cell: the Verilog model made from the catalogue follows it" {
        set d [file join $::t::build sim $cell tests model]
        file mkdir $d
        set f [open [file join $d ${cell}_model.v] w]; puts $f [hapsim::model_text $cell]; close $f
        llength [hapsim::model_check $cell [file join $d ${cell}_model.v] $d]
    }
}

# The stage's cells whose generator is there: a cell whose generator is not
# there yet is skipped with a note (its views cannot be made).
proc ::t::sim_cells {} {
    set out {}
    foreach cell [::t::stage_or_all] {
        set fam [dict get [hap::cell_info $cell] family]
        if {![file exists [file join $::t::root tcl hap $fam.tcl]]} {
            puts "note $cell: skipped, no generator tcl/hap/$fam.tcl yet"
            continue
        }
        lappend out $cell
    }
    return $out
}

# A Verilog model of CELL that is NOT its function: the inputs' OR, or the
# first input inverted where the OR is the function (a buffer).
proc ::t::wrong_model {cell file} {
    set p [hapsim::cell_pins $cell]
    set o [dict get $p output]; set ins [dict get $p inputs]
    set tour [hapsim::func_table $cell]
    set or [concat 0 [lmap r $tour {expr {[tcl::mathop::+ {*}[lrange $r 0 end-1]] > 0}}]]
    set e [expr {$or ne [hapsim::expected $cell $tour] ? [join $ins " | "] : "!([lindex $ins 0])"}]
    file mkdir [file dirname $file]
    set f [open $file w]
    puts $f "module $cell ([join [concat [list $o] $ins] {, }]); output $o; input [join $ins {, }];\
             assign $o = $e; endmodule"
    close $f
    return $file
}

# The cell's damaged layouts (scripts/damage.py), newer than its views: the
# shared helper's when it makes them per cell, else made here into
# build/damage/CELL/.
proc ::t::sim_damage {cell} {
    set gds [dict get [hapsim::cell_paths $cell] gds]
    if {[llength [info commands ::t::damage]] && [llength [info args ::t::damage]]} {
        if {[catch {::t::damage $cell} msg]} { puts "note $cell: ::t::damage: $msg" }
    }
    set fresh [dict filter [damage_gds $cell] script {n g} {expr {[file mtime $g] >= [file mtime $gds]}}]
    if {![dict exists $fresh ${cell}_cut]} {
        ::t::run $::env(PYTHON_EXE) scripts/damage.py $gds $cell [file join $::t::build damage $cell]
        set fresh [dict filter [damage_gds $cell] script {n g} {expr {[file mtime $g] >= [file mtime $gds]}}]
    }
    # damaged copies only another script makes (swapped pins) count even when older
    dict for {n g} [damage_gds $cell] { if {![dict exists $fresh $n]} { dict set fresh $n $g } }
    return $fresh
}

foreach cell [::t::sim_cells] {
    set out [dict get [hapsim::cell_pins $cell] output]
    ::t::check "sim: $cell views are made" {
        ::t::cell_views $cell
        expr 1
    }
    lassign [hapsim::dut_netlist $cell] sim_kind sim_netlist
    ::t::check "sim: $cell: the netlist under test is the extraction" {
        expr {$sim_kind eq "pex" ? 1 : [error "got the $sim_kind netlist"]}
    }
    if {$sim_kind ne "pex"} continue
    if {![file exists [dict get [hapsim::cell_paths $cell] verilog]]} {
        puts "note $cell: no cells/$cell/$cell.v yet; the model is made from the catalogue"
    }

    foreach corner {typ slow} {
        ::t::check "sim: $cell extraction matches the Verilog model at $corner" {
            set r [hapsim::func_check $cell pex $sim_netlist $corner $sim_pl]
            # a clean run: no singular matrix or other ngspice warning
            if {[llength [dict get $r warnings]]} { error "ngspice warnings: [dict get $r warnings]" }
            expr 1
        }
    }
    ::t::check "sim: $cell: every MOS card of the extracted deck carries pre_layout=$sim_pl" {
        set f [open [file join $::t::build sim $cell func_pex_typ dut.spice]]; set t [read $f]; close $f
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
    ::t::check "sim: $cell's kit neighbour (extracted kit cells) matches the Verilog model at typ" {
        dict exists [hapsim::func_check $cell kit_pex kit_pex typ $sim_pl] rows
    }
    # A model that is not the cell's function must not be taken as the reference.
    ::t::must_fail "sim: $cell: a Verilog model that is not the catalogue's function is refused" {
        hapsim::func_check $cell badmodel $sim_netlist typ $sim_pl \
            [::t::wrong_model $cell [file join $::t::build sim $cell tests bad_model.v]]
    } "Verilog model * does not follow the catalogue*"
    ::t::check "sim: $cell: the extracted cell has no floating gate" {
        set info [hapsim::prep_netlist $sim_netlist [file join $::t::build sim $cell tests lint.spice] $sim_pl]
        expr {[dict size [hapsim::floating_gates $info]] == 0}
    }

    # Damage: an inner node cut must show as a function mismatch (not as a
    # bench that could not run).  Hand cuts of the extraction: a cut leaves a
    # gate floating; the netlist check names it, and with that check off the
    # simulation itself shows the wrong output.
    foreach kind {core feedback} {
        set dst [file join $::t::build sim $cell damage handcut_$kind.spice]
        if {[catch {cut_netlist $sim_netlist $dst $kind $out} nl]} {
            # a cell with no device gated by its output has no feedback to cut
            puts "note $cell: hand cut $kind: $nl"
            continue
        }
        ::t::check "sim: $cell hand-cut $kind node is refused as a floating gate" {
            lassign [damage_case $cell cut_$kind $nl] verdict msg
            string match "floating gate*" $msg
        }
        ::t::check "sim: $cell hand-cut $kind node gives a wrong $out in simulation" {
            lassign [damage_case $cell cut_$kind $nl 0] verdict msg
            if {$verdict ne "caught"} { error "$verdict: $msg" }
            string match "function mismatch*" $msg
        }
    }
    # Damaged layouts, extracted by Magic: the node cut (every cell) and
    # swapped pins (where scripts/damage.py makes them) fail the bench.
    set dmg {}
    ::t::check "sim: $cell has a damaged layout with an inner node cut" {
        set dmg [::t::sim_damage $cell]
        dict exists $dmg ${cell}_cut
    }
    dict for {name gds} $dmg {
        if {![must_catch $name]} continue
        ::t::check "sim: damaged layout $name fails the function bench" {
            set nl [damage_extract $cell $gds]
            lassign [damage_case $cell $name $nl] verdict msg
            if {$verdict ne "caught"} { error "$verdict: $msg" }
            expr 1
        }
    }
    if {$cell eq "hap_c2a_1" && ![dict exists $dmg hap_c2a_1_swapAP]} {
        puts "note hap_c2a_1: no damaged layout hap_c2a_1_swapAP.gds (A and P swapped) under build/damage yet"
    }
}
