#!/usr/bin/env tclsh
# Test driver, in CI order, failing fast:
#   1. central  the central cells (catalogue stage `central`: c2, c2a) through
#               every per-cell test file
#   2. block    the routed block (90_block, 92_spec) and the recipes (93_recipes)
#   3. other    every other cell through every per-cell test file
# A stage with a failure ends the run there, naming the failed checks (each
# names its cell and step).  Within a stage the files run in name order; a
# per-cell file takes the stage's cells from [::t::cells] (and the cells of
# the stages so far from [::t::cells_so_far]).  Ends with `tests: N passed, M failed`.
#   tclsh tests/run.tcl ?PATTERN? ?STAGE?   only files matching *PATTERN*, only STAGE
source [file join [file dirname [info script]] lib.tcl]
# The runner's own state lives in this proc: the test files run at the global
# level (uplevel #0), where they may use any name without touching it.
proc ::t::main {only only_stage} {
    set files [lsort [glob -directory [file dirname [info script]] *.test.tcl]]
    set block_files {90_block 92_spec 93_recipes 96_wrapper 97_wrapper_bench}
    set so_far {}
    foreach stage {central block other} {
        if {$only_stage ne "" && $stage ne $only_stage} continue
        set cells [expr {$stage eq "block" ? {} : [hap::cell_list $stage]}]
        lappend so_far {*}$cells
        set ::t::stage $stage
        set ::t::stage_cells $cells
        set ::t::stage_cells_so_far $so_far
        set fail0 $::t::fail
        set names0 [llength $::t::failed]
        puts "==== stage $stage[expr {[llength $cells] ? ": [join $cells {, }]" : ""}]"; flush stdout
        foreach f $files {
            set tail [file tail $f]
            if {$only ne "" && ![string match *$only* $tail]} continue
            set is_block [expr {[lsearch -exact $block_files [string range $tail 0 end-9]] >= 0}]
            if {$is_block != ($stage eq "block")} continue
            if {!$is_block && ![llength $cells]} continue
            puts "== $tail ($stage)"; flush stdout
            if {[catch {uplevel #0 [list source $f]} err]} {
                incr ::t::fail; lappend ::t::failed "$tail (did not finish)"
                puts "FAIL $tail (did not finish): $err"
            }
        }
        if {$::t::fail > $fail0} {
            puts "tests: stopped after stage $stage, [expr {$::t::fail - $fail0}] failed:"
            foreach n [lrange $::t::failed $names0 end] { puts "  $n" }
            break
        }
    }
}
::t::main {*}[lrange [concat $argv {"" ""}] 0 1]
puts "tests: $::t::pass passed, $::t::fail failed"
exit [expr {$::t::fail > 0}]
