# Step 6, for every cell of the stage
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

# The model the bench makes from the catalogue while cells/CELL/CELL.v is
# missing follows the catalogue (the bench holds any model to it).
foreach cell [::t::cells] {
    ::t::check "sim: $cell: the Verilog model made from the catalogue follows it" {
        set d [file join $::t::build sim $cell tests model]
        file mkdir $d
        set f [open [file join $d ${cell}_model.v] w]; puts $f [hapsim::model_text $cell]; close $f
        llength [hapsim::model_check $cell [file join $d ${cell}_model.v] $d]
    }
}

# The stage's cells (a missing generator is an error, tests/lib.tcl).
proc ::t::sim_cells {} { return [::t::cells] }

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

# The cell's damaged layouts (scripts/damage.py through ::t::damage, made
# once a run from the current views): dict name -> GDS.
proc ::t::sim_damage {cell} {
    ::t::damage $cell
    return [damage_gds $cell]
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
    # (a cell that holds no state has no feedback to cut)
    set kinds [expr {[dict get [hapsim::cell_pins $cell] sequential] ? {core feedback} : {core}}]
    foreach kind $kinds {
        set dst [file join $::t::build sim $cell damage handcut_$kind.spice]
        set nl [cut_netlist $sim_netlist $dst $kind $out]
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
    # a cell with pins A and P must have its A/P-swapped copy, and the bench catches it (above)
    if {[llength [lsearch -all -inline -regexp [dict get [hapsim::cell_pins $cell] inputs] {^(A|P)$}]] == 2} {
        ::t::check "sim: $cell has a damaged layout with A and P swapped" {
            dict exists [::t::sim_damage $cell] ${cell}_swapAP
        }
    }
}
