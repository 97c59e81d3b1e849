# Step 5: LVS of every cell of the stage against its hand CDL, twice: the
# kit's KLayout deck and Magic extraction + netgen.  Both must match each cell
# and both must reject each cell's damaged copies (b) a node's only contact
# removed and (c) an internal node cut, and, for a cell with pins A and P,
# (d) the wiring of A and P exchanged.
namespace eval ::lvs {
    variable py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable out [file join $::t::build lvs]
    variable what {
        nocont "a node's only contact removed"
        cut    "an inner node's Metal1 link cut"
        swapAP "the wiring of A and P exchanged"
    }
}

# run one LVS flavour (kit | magic) of CELL on GDS: {exit-status output}, never raising
proc ::lvs::run {flavour cell gds tag} {
    set cdl [file join $::t::root cells $cell $cell.cdl]
    if {$flavour eq "kit"} {
        set cmd [list $::lvs::py scripts/kit_lvs.py $gds $cdl $cell $::lvs::out/$cell/kit_$tag]
    } else {
        set cmd [list tclsh scripts/magic_lvs.tcl $gds $cdl $cell $::lvs::out/$cell/magic_$tag]
    }
    set rc [catch {::t::run {*}$cmd} out]
    return [list $rc $out]
}
# a rejection must be the tool's verdict "do not match", not a crash
proc ::lvs::rejects {flavour cell gds tag} {
    lassign [::lvs::run $flavour $cell $gds $tag] rc out
    if {!$rc} { error "$flavour LVS matched a damaged layout" }
    if {![string match "*FAIL netlists do not match*" $out]} { error "$flavour LVS failed without a verdict: $out" }
    return 1
}

foreach cell [::t::cells] {
    set gds [file join $::t::build views $cell $cell.gds]
    foreach flavour {kit magic} {
        ::t::check "lvs $cell: $flavour LVS matches the hand CDL" {
            ::t::cell_views $cell
            lassign [::lvs::run $flavour $cell $gds cell] rc out
            expr {!$rc && [string match "*_lvs: match*" $out] ? 1 : [error $out]}
        }
    }
    # the committed CDL keeps its M cards; the X-card copy lives in build/
    ::t::check "lvs $cell: the committed CDL is untouched (M cards; the X-card copy in build/)" {
        set f [open [file join $::t::root cells $cell $cell.cdl]]; set txt [read $f]; close $f
        expr {[regexp -line {^M\S+ } $txt] && ![regexp -line {^XM} $txt]
              && [file exists $::lvs::out/$cell/magic_cell/${cell}_schematic.spice]}
    }
    set kinds {nocont cut}
    if {"P" in [dict get [hap::cell_info $cell] inputs]} { lappend kinds swapAP }
    foreach kind $kinds {
        foreach flavour {kit magic} {
            ::t::check "lvs $cell damage: $flavour LVS rejects $kind ([dict get $::lvs::what $kind])" {
                ::t::damage $cell
                ::lvs::rejects $flavour $cell $::t::build/damage/${cell}_$kind.gds damage_$kind
            }
        }
    }
}
