#!/usr/bin/env tclsh
# Liberty characterizer for hap_c2_1 (ngspice, kit models), one Liberty per corner.
#
#   tclsh char/char.tcl ?-netlist FILE? ?-lef FILE? ?-corners {typ slow}?
#                       ?-outdir DIR? ?-work DIR? ?-jobs N?
#
# -netlist defaults to the Magic extraction build/views/hap_c2_1/hap_c2_1.pex.spice
# and falls back to the hand CDL (M cards turned into X cards) until it exists;
# -lef (the cell's size, for the area) defaults to build/views/hap_c2_1/hap_c2_1.lef.
# Writes DIR/<lib name from spec.tcl> for each corner (default DIR build/char/lib;
# the committed lib/ files are this run with -outdir lib).  Every ngspice run is
# single-threaded in its own folder under -work; -jobs of them at a time.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec.tcl]
source [file join $here netlist.tcl]
source [file join $here decks.tcl]
source [file join $here liberty_write.tcl]

set cell hap_c2_1
set views [file join $root build views $cell]
set opt [dict create -netlist "" -lef [file join $views $cell.lef] -corners {typ slow} \
    -outdir [file join $root build char lib] -work [file join $root build char run] -jobs ""]
foreach {k v} $argv {
    if {![dict exists $opt $k]} { puts stderr "unknown option $k"; exit 2 }
    dict set opt $k $v
}
dict with opt {}
set netlist ${-netlist}
if {$netlist eq ""} {
    set netlist [file join $views $cell.pex.spice]
    if {![file exists $netlist]} { set netlist [file join $root cells $cell $cell.cdl] }
}
set netlist [file normalize $netlist]
set jobs ${-jobs}
if {$jobs eq ""} {
    set jobs 2
    catch { set jobs [exec nproc] }
}
set ::env(PDK) [dict get $::hapspec kit]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set spiceinit [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice .spiceinit]

# ---- the cell: netlist in a form ngspice includes, ports, area ------------
set work [file normalize ${-work}]
file delete -force $work
file mkdir $work
# one snapshot of the netlist: views may be rebuilt while this runs
set snapshot [file join $work source_[file tail $netlist]]
file copy $netlist $snapshot
set sim_netlist [char::prepare_netlist $snapshot [file join $work $cell.spice]]
set ports [char::subckt_ports $sim_netlist $cell]
foreach p {Z A B VDD VSS} {
    if {[lsearch -nocase $ports $p] < 0} { error "$cell in $netlist has no port $p" }
}
proc lef_area {lef cell} {
    set f [open $lef]; set t [read $f]; close $f
    if {![regexp "MACRO\\s+$cell\\M.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)" $t -> w h]} {
        error "no SIZE for $cell in $lef"
    }
    return [expr {$w * $h}]
}
set area [lef_area ${-lef} $cell]
set source_note "[file tail $netlist] sha256 [lindex [exec sha256sum $snapshot] 0]"
if {[string match *.cdl $netlist]} {
    append source_note " (pre-layout: hand CDL, no parasitics)"
} elseif {[dict exists $::hapspec extracted pre_layout]} {
    append source_note ",\n extracted; kit MOS cards given pre_layout=[dict get $::hapspec extracted pre_layout]\
        (spec.tcl extracted, reports/prelayout.md)"
}

# ---- job list --------------------------------------------------------------
set slews [dict get $::hapspec char slews]
set loads [dict get $::hapspec char loads]
set joblist {}
foreach corner ${-corners} {
    foreach pin {A B} other {B A} {
        set i 0
        foreach s $slews {
            lassign [char::arc_deck $sim_netlist $cell $ports $corner $pin $other $s $loads] deck plan
            lappend joblist [dict create dir [file join $work $corner arc_${pin}_s$i] deck $deck \
                plan $plan kind arc corner $corner pin $pin slew $i]
            incr i
        }
    }
    lassign [char::leak_deck $sim_netlist $cell $ports $corner] deck plan
    lappend joblist [dict create dir [file join $work $corner leak] deck $deck plan $plan \
        kind leak corner $corner]
}

# ---- run them, -jobs at a time ---------------------------------------------
proc start {job} {
    set dir [dict get $job dir]
    file mkdir $dir
    file copy -force $::spiceinit [file join $dir .spiceinit]
    set f [open [file join $dir .spiceinit] a]; puts $f "set num_threads=1"; close $f
    set f [open [file join $dir deck.sp] w]; puts -nonewline $f [dict get $job deck]; close $f
    set cwd [pwd]; cd $dir
    set ch [open "|ngspice -b deck.sp 2>@1" r]
    cd $cwd
    fconfigure $ch -blocking 0
    set log [open [file join $dir deck.log] w]
    fileevent $ch readable [list drain $ch $log $dir]
    incr ::running
}
proc drain {ch log dir} {
    puts -nonewline $log [read $ch]
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch} err]} { lappend ::failed "$dir: $err" }
    close $log
    incr ::running -1
    set ::tick 1
}
set t0 [clock milliseconds]
set ::running 0
set ::failed {}
set queue $joblist
while {[llength $queue] || $::running} {
    while {$::running < $jobs && [llength $queue]} {
        start [lindex $queue 0]
        set queue [lrange $queue 1 end]
    }
    vwait ::tick
}
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
# a clean run only: no ngspice warning or error in any log
foreach job $joblist {
    set f [open [file join [dict get $job dir] deck.log]]; set log [read $f]; close $f
    foreach line [split $log \n] {
        if {[regexp -nocase {warning|error} $line]} { lappend ::failed "[dict get $job dir]: $line" }
    }
}
if {[llength $::failed]} { error "ngspice failed:\n[join $::failed \n]" }
puts "char: [llength $joblist] ngspice runs, $jobs at a time, [format %.1f $dt] s"

# ---- collect and write -----------------------------------------------------
foreach corner ${-corners} {
    set data [dict create area $area source $source_note slews $slews loads $loads]
    foreach job $joblist {
        if {[dict get $job corner] ne $corner} continue
        if {[dict get $job kind] eq "leak"} {
            dict set data leakage [char::leak_results [dict get $job dir] [dict get $job plan]]
        } else {
            dict set data arcs [dict get $job pin] [dict get $job slew] \
                [char::arc_results [dict get $job dir] [dict get $job plan]]
        }
    }
    set lib [dict get $::hapspec corners $corner lib]
    file mkdir ${-outdir}
    set out [file join ${-outdir} $lib]
    char::write_liberty $out $cell $corner $data
    puts "char: wrote $out"
}
