#!/usr/bin/env tclsh
# Every wrapper kind at one size and corner, one row each, into a CSV:
#   tclsh wrapper/rows.tcl ?-ctl 4? ?-data 16? ?-corner typ? ?-csv FILE? ?-jobs N? ?-force 1?
#   make wrappers        (writes study/wrappers_4x16_typ.csv)
# Each kind is `tclsh wrapper/run.tcl KIND ...` in a process of its own, at
# most -jobs at a time (default: make's -j or the free cores, halved: each
# ORFS run takes two threads or more), their progress lines as they come.
# A row that failed a check is written with verdict `failed`; a kind whose
# run could not finish (no row) is an error: exit 1 after the others ended.
set here [file dirname [file normalize [info script]]]
source [file join $here run.tcl]

proc hapw::rows_main {argv} {
    set o [dict create ctl 4 data 16 corner typ csv "" jobs "" force 0]
    if {[llength $argv] % 2} { error "usage: tclsh wrapper/rows.tcl ?-ctl N? ?-data M? ?-corner C? ?-csv FILE? ?-jobs N? ?-force 1?" }
    foreach {k v} $argv {
        if {![dict exists $o [string range $k 1 end]] || [string index $k 0] ne "-"} {
            error "unknown option '$k' (expected -ctl, -data, -corner, -csv, -jobs, -force)"
        }
        dict set o [string range $k 1 end] $v
    }
    dict with o {}
    check [lindex [kinds] 0] $ctl $data $corner
    if {$csv eq ""} { set csv [file join $hapw::root study wrappers_${ctl}x${data}_$corner.csv] }
    set jobs [expr {max(1, [hapsim::jobs $jobs] / 2)}]
    variable active 0
    variable unfinished {}
    set pending [kinds]
    set t0 [clock milliseconds]
    while {[llength $pending] || $active} {
        while {$active < $jobs && [llength $pending]} {
            set pending [lassign $pending k]
            set ch [open [list |tclsh [file join $hapw::here run.tcl] $k -ctl $ctl -data $data \
                              -corner $corner -force $force 2>@1] r]
            fconfigure $ch -blocking 0 -buffering line
            fileevent $ch readable [list hapw::rows_line $ch $k]
            incr active
        }
        vwait hapw::active
    }
    set rows {}; set bad {}
    foreach k [kinds] {
        set f [file join $hapw::root build wrapper [design $k $ctl $data] $corner row.tcl]
        # a run that did not end with its row written (exit 0, or 3: a
        # failed check) has no row, whatever an earlier run left; a row
        # reused as up to date keeps its time
        if {$k in $unfinished || ![file exists $f]} { lappend bad $k; continue }
        lappend rows [hapsim::load_result $f]
    }
    if {[llength $bad]} { error "no row for [join $bad {, }] (see the lines above)" }
    file mkdir [file dirname $csv]
    set h [open $csv w]
    puts $h [csv_head]
    foreach r $rows { puts $h [csv_row $r] }
    close $h
    puts "hap wrapper: [llength $rows] rows in $csv ([format %.0f [expr {([clock milliseconds] - $t0)/1000.0}]] s)"
    lassign [rank $rows] ranked failed
    puts "hap wrapper: ranked by energy per cycle, then delay, then core area:\
        [join [lmap r $ranked {dict get $r wrapper}] {, }][expr {[llength $failed] ? "; failed, not ranked: [join [lmap r $failed {dict get $r wrapper}] {, }]" : ""}]"
}
proc hapw::rows_line {ch k} {
    variable active; variable unfinished
    while {[gets $ch l] >= 0} { puts $l; flush stdout }
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        # exit 3: the row is written and failed a check
        if {!([lindex $ec 0] eq "CHILDSTATUS" && [lindex $ec 2] == 3)} {
            puts "hap wrapper: $k did not finish: $err"
            lappend unfinished $k
        }
    }
    incr active -1
}

if {[catch {hapw::rows_main $argv} err]} {
    puts stderr "hap wrapper: $err"
    exit 1
}
