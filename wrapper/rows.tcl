#!/usr/bin/env tclsh
# Every wrapper kind at one size and corner, one row each, into a CSV:
#   tclsh wrapper/rows.tcl ?-ctl 4? ?-data 16? ?-corner typ? ?-csv FILE? ?-jobs N? ?-force 1?
#   make wrappers        (writes study/wrappers_4x16_typ.csv)
# The study's runner at one size and corner (wrapper/study.tcl: each kind
# `tclsh wrapper/run.tcl KIND ...` in a process of its own, their progress
# lines as they come).  A row that failed a check is written with verdict
# `failed`; a kind whose run could not finish (no row) is an error: exit 1
# after the others ended.
set here [file dirname [file normalize [info script]]]
source [file join $here study.tcl]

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
    kit_check
    if {$csv eq ""} { set csv [file join $hapw::root study wrappers_${ctl}x${data}_$corner.csv] }
    set t0 [clock milliseconds]
    set rows [study_run [study_options [list -ctl $ctl -data $data -corners $corner -jobs $jobs -force $force]]]
    set bad [lmap r $rows {expr {"run" in [dict get $r failed] ? [dict get $r wrapper] : [continue]}}]
    if {[llength $bad]} { error "no row for [join $bad {, }] (see the lines above)" }
    study_csv $rows $csv
    puts "hap wrapper: [llength $rows] rows in $csv ([format %.0f [expr {([clock milliseconds] - $t0)/1000.0}]] s)"
    lassign [rank $rows] ranked failed
    puts "hap wrapper: ranked by energy per cycle, then delay, then core area:\
        [join [lmap r $ranked {dict get $r wrapper}] {, }][expr {[llength $failed] ? "; failed, not ranked: [join [lmap r $failed {dict get $r wrapper}] {, }]" : ""}]"
}

if {[catch {hapw::rows_main $argv} err]} {
    puts stderr "hap wrapper: $err"
    exit 1
}
