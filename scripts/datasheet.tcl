#!/usr/bin/env tclsh
# The figures of each cell's datasheet (cells/<cell>/README.md, between the
# FIGURES markers) and of README.md's library table (between the LIBRARY
# markers), from fresh benches and the committed Liberty; the prose around
# them is written by hand.
#   tclsh scripts/datasheet.tcl ?-check 1? ?CELL ...?
# -check 1 writes nothing and exits 1 naming each file whose figures are not
# what the benches and the Liberty give now.  Energy bench results are
# sim/kitref.tcl's cache (simulated when missing or stale).
source [file join [file dirname [file normalize [info script]]] .. sim kitref.tcl]
source [file join $hapsim::root bench bench.tcl]   ;# bench::lookup (and the Liberty reader)
namespace eval ds {
    variable root $hapsim::root
    variable begin "<!-- BEGIN FIGURES: scripts/datasheet.tcl writes this part; do not edit -->"
    variable end "<!-- END FIGURES -->"
    variable lbegin "<!-- BEGIN LIBRARY: scripts/datasheet.tcl writes this part; do not edit -->"
    variable lend "<!-- END LIBRARY -->"
    variable trees {}
}

proc ds::tree {corner} {
    variable trees; variable root
    if {![dict exists $trees $corner]} {
        dict set trees $corner [lib::parse [file join $root libs.ref hapcel lib [hapsim::spec corners $corner lib]]]
    }
    return [dict get $trees $corner]
}
proc ds::attr {tree path} {
    set items [lindex $tree 0 3]
    foreach step [lrange $path 0 end-1] {
        lassign $step type label
        set hit ""
        foreach it $items {
            if {[lindex $it 0] eq "group" && [lindex $it 1] eq $type && [join [lindex $it 2] ,] eq $label} {
                set hit [lindex $it 3]; break
            }
        }
        if {$hit eq ""} { error "no $type ($label)" }
        set items $hit
    }
    return [lib::attr $items [lindex $path end]]
}

# the energy bench's figures of a design: worst delay (ps), energy per cycle (fJ)
proc ds::bench {cell tag netlist corner} {
    set r [cached_energy $tag $netlist $corner [hapsim::spec extracted pre_layout] 0 $cell]
    return [list [format %.0f [expr {1e3 * [dict get $r delay_max]}]] [format %.1f [dict get $r e_cycle]]]
}

proc ds::figures {cell} {
    set info [hap::cell_info $cell]
    set o [dict get $info output]
    set dr [dict get $info drive]
    set site [hapsim::spec row site]
    set ca [cell_area $cell]
    set ka [kit_area $cell]
    set kname [dict get $info kitref name]
    set pex [dict get [hapsim::cell_paths $cell] pex]
    set L {}
    lappend L "| | $cell | kit: $kname |" "|---|---|---|"
    lappend L [format "| sites, area (um²) | %d, %.2f | %d, %.2f |" [expr {round([dict get $ca width] / $site)}] [dict get $ca area] \
        [expr {round([dict get $ka width] / $site)}] [dict get $ka area]]
    foreach corner {typ slow} {
        lassign [bench $cell pex $pex $corner] d e
        lassign [bench $cell kit_pex kit_pex $corner] kd ke
        set c [hapsim::spec corners $corner]
        lappend L "| $corner ([dict get $c vdd] V, [dict get $c temp] C): worst delay (ps), energy per cycle (fJ) | $d, $e | $kd, $ke |"
    }
    lappend L ""
    lappend L [format "Energy bench (sim/energy.tcl): extracted netlists (pre_layout=%s; the kit cells extracted alone, ideal wires between them), input slew %s ns, load %g fF; worst delay 50 %%-50 %% over the arcs of the cycle, energy per full cycle (each input completes the output's rise once) from the supply, leakage removed.  The comparison in full: reports/%s_compare.txt." \
        [hapsim::spec extracted pre_layout] [lindex [hapsim::spec char slews] 0] [expr {1e3 * [hapsim::spec sim load]}] $cell]
    lappend L ""
    set slew [lindex [hapsim::spec char slews] 1]
    set load [expr {[lindex [hapsim::spec char loads] 1] * $dr}]
    lappend L [format "From the Liberty (libs.ref/hapcel/lib), at the kit's second index point (slew %s ns, load %g fF):" $slew [expr {$load * 1e3}]]
    lappend L "" "| corner | arc | delay rise / fall (ns) | transition rise / fall (ns) | internal energy rise / fall (fJ) |" "|---|---|---|---|---|"
    foreach corner [dict keys [hapsim::spec corners]] {
        set t [tree $corner]
        foreach pin [dict get $info inputs] {
            set cells {}
            foreach k {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
                if {[catch {lib::table $t $cell $o $pin $k} tab]} { lappend cells - ; continue }
                set v [bench::lookup $tab $slew $load]
                # (not through expr: it would read "0.970" back as 0.97)
                if {[string match *power $k]} { lappend cells [format %.2f [expr {$v * 1e3}]] } else { lappend cells [format %.3f $v] }
            }
            lassign $cells cr cf rt ft rp fp
            if {$cr eq "-" && $cf eq "-"} continue
            lappend L "| $corner | $pin→$o | $cr / $cf | $rt / $ft | $rp / $fp |"
        }
    }
    lappend L "" "| corner | [join [lmap p [dict get $info inputs] {string cat "C($p) fF"}] { | }] | leakage (pW) | max_capacitance (pF) |" \
        "|---|[string repeat ---| [llength [dict get $info inputs]]]---|---|"
    foreach corner [dict keys [hapsim::spec corners]] {
        set t [tree $corner]
        set caps [lmap p [dict get $info inputs] {format %.2f [expr {1e3 * [attr $t [list [list cell $cell] [list pin $p] capacitance]]}]}]
        lappend L "| $corner | [join $caps { | }] | [format %.0f [attr $t [list [list cell $cell] cell_leakage_power]]] | [attr $t [list [list cell $cell] [list pin $o] max_capacitance]] |"
    }
    return [join $L \n]
}

# the library table of README.md: a row per cell beside its kit neighbour
proc ds::library {} {
    set L {}
    lappend L "| cell | function | sites | typ delay (ps) / energy (fJ) | slow | kit neighbour: sites | typ | slow |"
    lappend L "|---|---|---|---|---|---|---|---|"
    foreach cell [hap::cell_list] {
        set info [hap::cell_info $cell]
        set site [hapsim::spec row site]
        set ca [cell_area $cell]
        set ka [kit_area $cell]
        set pex [dict get [hapsim::cell_paths $cell] pex]
        set row "| $cell | [dict get $info doc] | [expr {round([dict get $ca width] / $site)}] |"
        foreach corner {typ slow} { append row " [join [bench $cell pex $pex $corner] { / }] |" }
        append row " [dict get $info kitref name]: [expr {round([dict get $ka width] / $site)}] |"
        foreach corner {typ slow} { append row " [join [bench $cell kit_pex kit_pex $corner] { / }] |" }
        lappend L $row
    }
    return [join $L \n]
}

# replace the text between BEGIN and END in FILE by BODY; returns {old new}
proc ds::splice {file begin end body} {
    set f [open $file]; set txt [read $f]; close $f
    set b [string first $begin $txt]
    set e [string first $end $txt]
    if {$b < 0 || $e < $b} { error "$file has no '$begin' ... '$end' part" }
    set new "[string range $txt 0 [expr {$b + [string length $begin] - 1}]]\n$body\n[string range $txt $e end]"
    return [list $txt $new]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set check 0
    if {[lindex $argv 0] eq "-check"} { set check [lindex $argv 1]; set argv [lrange $argv 2 end] }
    set cells [expr {[llength $argv] ? $argv : [hap::cell_list]}]
    set stale {}
    set jobs [lmap c $cells {list [file join $ds::root cells $c README.md] $ds::begin $ds::end [ds::figures $c]}]
    if {![llength $argv]} {
        lappend jobs [list [file join $ds::root README.md] $ds::lbegin $ds::lend [ds::library]]
    }
    foreach j $jobs {
        lassign $j file b e body
        lassign [ds::splice $file $b $e $body] old new
        if {$old eq $new} continue
        if {$check} { lappend stale $file; continue }
        set f [open $file w]; puts -nonewline $f $new; close $f
        puts "datasheet: wrote $file"
    }
    if {[llength $stale]} { puts stderr "datasheet: figures not current in [join $stale {, }]"; exit 1 }
}
