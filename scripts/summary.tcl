#!/usr/bin/env tclsh
# One-screen summary of a cell's sign-off for `make` (default hap_c2_1): reads
# what the sign-off targets left in build/ and says plainly what is missing.
#   tclsh scripts/summary.tcl ?CELL?
set root [file normalize [file join [file dirname [info script]] ..]]
set cell [expr {[llength $argv] ? [lindex $argv 0] : "hap_c2_1"}]
set b [file join $root build]

proc slurp {f} {
    if {![file readable $f]} { return "" }
    set h [open $f]; set t [read $h]; close $h; return $t
}
proc field {text re {missing "not run"}} {
    if {[regexp -line $re $text -> v]} { return $v }
    return $missing
}

set lef [slurp $b/views/$cell/$cell.lef]
if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $lef -> w h]} { error "summary: no views for $cell (make views)" }
set sites [expr {round($w / 0.48)}]
puts [format "%-10s %s" $cell "symmetric 2-input Muller C-element, drive 1 (IHP SG13G2, sg13g2_stdcell row)"]
puts [format "%-10s %d sites, %.2f x %.2f um = %.2f um2 (sg13g2_xor2_1: 8 sites)" size $sites $w $h [expr {$w*$h}]]
set mdrc [field [slurp $b/views/$cell/$cell.magic_drc.txt] {^magic drc errors: (\d+)}]
set kdrc [field [slurp $b/drc/$cell/drc_summary.txt] {^total (\d+)}]
set adrc [field [slurp $b/drc/abut/drc_summary.txt] {^total (\d+)}]
puts [format "%-10s Magic %s errors | kit run_drc.py --no_density: cell %s, abutment array %s" DRC $mdrc $kdrc $adrc]
set klvs [field [slurp $b/lvs/$cell/lvs_summary.txt] {^kit_lvs: (.*)$}]
set mlvs [field [slurp $b/lvs/$cell-magic/verdict.txt] {^magic_lvs: (match|FAIL.*)$}]
puts [format "%-10s kit run_lvs.py: %s | Magic + netgen: %s" LVS $klvs $mlvs]
set lib [slurp $root/lib/hapcel_typ_1p20V_25C.lib]
puts [format "%-10s %s" Liberty [expr {$lib eq "" ? "none" : "lib/hapcel_typ_1p20V_25C.lib, lib/hapcel_slow_1p08V_125C.lib"}]]
puts ""
puts [exec tclsh $root/sim/summary.tcl typ slow]
