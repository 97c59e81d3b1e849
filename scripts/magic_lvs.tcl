#!/usr/bin/env tclsh
# Second-opinion LVS: Magic extraction of the GDS vs the hand CDL, compared by netgen.
#
# usage: tclsh scripts/magic_lvs.tcl GDS CDL TOPCELL OUTDIR
#
# Magic (PDK=ihp-sg13g2, the kit magicrc) reads the GDS and writes an LVS netlist
# (ext2spice lvs: no parasitics).  Magic writes the kit devices as X cards
# (subcircuit devices); the CDL has M cards, which netgen would take for a
# different device, so a copy of the CDL is rewritten to X cards in OUTDIR (the
# committed CDL is never touched).  netgen compares with the kit's setup file.
# netgen exits 0 either way, so the verdict is read from its report: it passes
# only on "Circuits match uniquely/correctly" with no property errors and no
# pin-matching failure.  Exits 1 on any mismatch, 2 on a tool failure.

proc die {code msg} { puts stderr "magic_lvs: $msg"; exit $code }

if {[llength $argv] != 4} { die 2 "usage: magic_lvs.tcl GDS CDL TOPCELL OUTDIR" }
lassign $argv gds cdl top outdir
set gds [file normalize $gds]; set cdl [file normalize $cdl]; set outdir [file normalize $outdir]
foreach f [list $gds $cdl] { if {![file isfile $f]} { die 2 "no such file $f" } }
set kit [file join [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}] ihp-sg13g2 libs.tech]
set magicrc [file join $kit magic ihp-sg13g2.magicrc]
set setup   [file join $kit netgen ihp-sg13g2_setup.tcl]

file mkdir $outdir
foreach old [glob -nocomplain -directory $outdir *.ext *.spice *.out *.log] { file delete $old }

# --- extraction ---------------------------------------------------------------
set layout_net [file join $outdir ${top}_layout.spice]
set f [open [file join $outdir extract.tcl] w]
puts $f [join [list \
    "gds read {$gds}" \
    "load {$top}" \
    "select top cell" \
    "extract path {$outdir}" \
    "extract all" \
    "ext2spice lvs" \
    "ext2spice -o {$layout_net}" \
    "quit -noprompt"] \n]
close $f
set env(PDK) ihp-sg13g2
set cwd [pwd]; cd $outdir
set rc [catch {exec magic -dnull -noconsole -rcfile $magicrc [file join $outdir extract.tcl] \
                   > [file join $outdir magic.log] 2>@1} err]
cd $cwd
if {$rc || ![file exists $layout_net]} { die 2 "magic extraction failed ($err); see $outdir/magic.log" }
set f [open $layout_net]; set txt [read $f]; close $f
if {![regexp -nocase "\n\\.subckt $top\\M" "\n$txt"]} { die 2 "no .subckt $top in $layout_net" }

# --- schematic: CDL with M cards rewritten as X cards -------------------------
proc cdl_to_x {in out} {
    set fi [open $in]; set fo [open $out w]
    foreach line [split [read $fi] \n] {
        if {[regexp {^[Mm]} $line]} {
            set line "X$line"
        } elseif {[regexp {^[Xx]} $line]} {
            regsub { / } $line { } line          ;# CDL's "pins / cell" separator
        }
        puts $fo $line
    }
    close $fi; close $fo
}
set schem_net [file join $outdir ${top}_schematic.spice]
cdl_to_x $cdl $schem_net

# --- compare ------------------------------------------------------------------
set report [file join $outdir netgen.out]
set rc [catch {exec netgen -batch lvs "$layout_net $top" "$schem_net $top" $setup $report \
                   > [file join $outdir netgen.log] 2>@1} err]
if {![file exists $report]} { die 2 "netgen wrote no report ($err); see $outdir/netgen.log" }
set f [open $report]; set rep [read $f]; close $f
set at [string last "Final result:" $rep]
if {$at < 0} { die 2 "no final result in $report" }
set final [string range $rep $at end]
set ok [expr {([string match "*Circuits match uniquely.*" $final]
               || [string match "*Circuits match correctly.*" $final])
              && ![string match "*Property errors*" $final]
              && ![string match "*failed pin matching*" $final]
              && ![string match "*do not match*" $final]}]
# the device and net counts netgen saw, for the record
set f [open [file join $outdir netgen.log]]; set nlog [read $f]; close $f
set counts [regexp -all -inline {Circuit 1 contains \d+ (?:devices|nets)[^\n]*} $nlog]
puts "magic_lvs: $top: [join [lrange $counts end-1 end] {; }]"
puts "magic_lvs: [string map {\n " "} [string trim $final]]"
if {!$ok} {
    puts "magic_lvs: FAIL netlists do not match; see $report"
    exit 1
}
puts "magic_lvs: match"
exit 0
