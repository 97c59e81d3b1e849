# Step 5: LVS of hap_c2_1 against the hand CDL, twice: the kit's KLayout deck and
# Magic extraction + netgen.  Both must match the cell and both must reject the
# damaged copies (b) a node's only contact removed and (c) an internal node cut.
namespace eval ::lvs {
    variable py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable views [file join $::t::build views hap_c2_1]
    variable cdl [file join $::t::root cells hap_c2_1 hap_c2_1.cdl]
    variable out [file join $::t::build lvs]
}

# run one LVS flavour (kit | magic) on GDS: {exit-status output}, never raising
proc ::lvs::run {flavour gds tag} {
    if {$flavour eq "kit"} {
        set cmd [list $::lvs::py scripts/kit_lvs.py $gds $::lvs::cdl hap_c2_1 $::lvs::out/kit_$tag]
    } else {
        set cmd [list tclsh scripts/magic_lvs.tcl $gds $::lvs::cdl hap_c2_1 $::lvs::out/magic_$tag]
    }
    set rc [catch {::t::run {*}$cmd} out]
    return [list $rc $out]
}
# a rejection must be the tool's verdict "do not match", not a crash
proc ::lvs::rejects {flavour gds tag} {
    lassign [::lvs::run $flavour $gds $tag] rc out
    if {!$rc} { error "$flavour LVS matched a damaged layout" }
    if {![string match "*FAIL netlists do not match*" $out]} { error "$flavour LVS failed without a verdict: $out" }
    return 1
}

::t::check lvs_kit_hap_c2_1_match {
    ::t::views
    lassign [::lvs::run kit $::lvs::views/hap_c2_1.gds cell] rc out
    expr {!$rc && [string match "*kit_lvs: match*" $out] ? 1 : [error $out]}
}
::t::check lvs_magic_hap_c2_1_match {
    ::t::views
    lassign [::lvs::run magic $::lvs::views/hap_c2_1.gds cell] rc out
    expr {!$rc && [string match "*magic_lvs: match*" $out] ? 1 : [error $out]}
}
# the committed CDL keeps its M cards; the X-card copy lives in build/
::t::check lvs_cdl_untouched {
    set f [open $::lvs::cdl]; set txt [read $f]; close $f
    expr {[regexp -line {^M\S+ } $txt] && ![regexp -line {^XM} $txt]
          && [file exists $::lvs::out/magic_cell/hap_c2_1_schematic.spice]}
}
foreach kind {nocont cut} {
    foreach flavour {kit magic} {
        ::t::check lvs_${flavour}_rejects_damage_$kind [list apply {{flavour kind} {
            ::t::damage
            ::lvs::rejects $flavour $::t::build/damage/hap_c2_1_$kind.gds damage_$kind
        }} $flavour $kind]
    }
}
