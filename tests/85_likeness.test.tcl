# Step 11: no cell of the stage is a copy of a kit cell (Activ/GatPoly/Metal1
# XOR against every kit cell of its size, in every orientation); the same check
# run on a kit cell (also mirrored) finds its twin.
namespace eval ::like {
    variable py [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]
    variable out [file join $::t::build likeness]
}
proc ::like::run {args} {
    set rc [catch {::t::run $::like::py scripts/kit_likeness.py {*}$args} out]
    return [list $rc $out]
}

foreach cell [::t::cells] {
    ::t::check "likeness $cell: no kit cell is its twin" {
        ::t::cell_views $cell
        lassign [::like::run [file join $::t::build views $cell $cell.gds] $cell] rc out
        puts [join [lrange [split $out \n] 0 2] \n]
        expr {!$rc && [string match "*no twin*" $out] ? 1 : [error $out]}
    }
}

# the check itself, on kit cells and on the gate's numbers: once
if {[::t::once]} {
    ::t::check likeness_kit_xor2_finds_twin {
        ::t::run $::like::py scripts/kit_likeness.py --write-kit-cell sg13g2_xor2_1 $::like::out/sg13g2_xor2_1.gds
        lassign [::like::run $::like::out/sg13g2_xor2_1.gds sg13g2_xor2_1] rc out
        expr {$rc && [string match "*twin of sg13g2_xor2_1*" $out] ? 1 : [error "rc=$rc $out"]}
    }
    # a copy mirrored about y and moved is still found (and under another name)
    ::t::check likeness_mirrored_copy_finds_twin {
        set f $::like::out/mirrored.gds
        ::t::run $::like::py -c [string map [list @IN@ $::like::out/sg13g2_xor2_1.gds @OUT@ $f] {
import klayout.db as pya
ly = pya.Layout(); ly.read("@IN@"); c = ly.top_cell(); c.name = "hap_disguised"
c.transform(pya.Trans(pya.Trans.M90, 7000, -300)); ly.write("@OUT@")
}]
        lassign [::like::run $f hap_disguised] rc out
        expr {$rc && [string match "*twin of sg13g2_xor2_1*" $out] ? 1 : [error "rc=$rc $out"]}
    }
    # the twin gate with synthetic fractions around the spec limit (relative: xor/union)
    source [file join $::t::root spec.tcl]
    set ::like::limit [dict get $::hapspec likeness twin_limit]
    ::t::must_fail likeness_gate_at_limit_is_twin {
        ::t::run $::like::py scripts/kit_likeness.py --judge $::like::limit 0 0
    }
    ::t::must_fail likeness_gate_just_inside_is_twin {
        ::t::run $::like::py scripts/kit_likeness.py --judge [expr {$::like::limit * 0.99}] \
            [expr {$::like::limit * 0.5}] 0
    }
    ::t::check likeness_gate_just_past_is_distinct {
        ::t::run $::like::py scripts/kit_likeness.py --judge 0 0 [expr {$::like::limit * 1.01}]
    }
    ::t::check likeness_gate_one_layer_past_is_distinct {
        ::t::run $::like::py scripts/kit_likeness.py --judge [expr {$::like::limit * 1.01}] 0 0
    }
}
