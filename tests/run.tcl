#!/usr/bin/env tclsh
# Test driver, in CI order, failing fast between stages:
#   1. central  the central cells (catalogue stage `central`: c2, c2a) through
#               every per-cell test file
#   2. block    the routed block (90_block, 92_spec), the recipes (93_recipes)
#               and the wrappers (96_wrapper, 97_wrapper_bench)
#   3. other    every other cell through every per-cell test file
# Within a stage the files run at once, each in its own tclsh (this script
# with -child), at most -files of them at a time (default twice the cores:
# most files wait on one single-threaded tool at a time, and each file's own
# ngspice pool takes make's -j); every line a file prints is shown as it
# comes, after the file's name.  A file that reads what another leaves in
# build/ starts once that one has ended (::t::run::after).  `make views` runs
# once before the first stage, so no two files build a view at once.  A stage
# with a failure ends the run there, naming the failed checks.  A per-cell
# file takes the stage's cells from [::t::cells] (and those of the stages so
# far from [::t::cells_so_far]).  Ends with `tests: N passed, M failed`.
#   tclsh tests/run.tcl ?PATTERN? ?STAGE? ?-files N? ?-dir DIR?
#        only files matching *PATTERN*, only STAGE; the files of DIR
#        (default tests/: another folder is for the driver's own tests)
source [file join [file dirname [info script]] lib.tcl]
namespace eval ::t::run {
    variable self [file normalize [info script]]
    variable dir [file dirname $self]
    variable stages {central block other}
    variable block_files {90_block 92_spec 93_recipes 96_wrapper 97_wrapper_bench 98_study}
    # FILE {FILES}: FILE reads what FILES leave behind (the energy bench's
    # saved results; the block run; the wrapper rows), so it starts after them
    variable after {
        80_targets {60_energy}
        95_report {60_energy 80_targets}
        92_spec {90_block}
        97_wrapper_bench {96_wrapper}
        98_study {96_wrapper}
    }
    # the longest first (their run times in a CI run), so a stage ends sooner
    # the files that use the damaged copies (::t::damage), made before they start
    variable damage_users {30_drc 40_lvs 50_sim 65_pulse}
    variable first {70_liberty 96_wrapper 80_targets 93_recipes 90_block 40_lvs 30_drc 65_pulse 60_energy 50_sim}
}

# the cells of STAGE and of the stages up to it
proc ::t::run::stage_cells {stage} {
    variable stages
    set so_far {}
    foreach s $stages {
        set cells [expr {$s eq "block" ? {} : [hap::cell_list $s]}]
        lappend so_far {*}$cells
        if {$s eq $stage} { return [list $cells $so_far] }
    }
    error "unknown stage '$stage' (stages: $stages)"
}

# child FILE STAGE: run one test file at the global level (uplevel #0, where
# it may use any name), then report its counts and failed checks on lines the
# parent reads
proc ::t::run::child {file stage} {
    lassign [stage_cells $stage] ::t::stage_cells ::t::stage_cells_so_far
    set ::t::stage $stage
    set tail [file tail $file]
    if {[catch {uplevel #0 [list source $file]} err]} {
        incr ::t::fail; lappend ::t::failed "$tail (did not finish)"
        puts "FAIL $tail (did not finish): $err"
    }
    foreach n $::t::failed { puts "tests-child-failed: $n" }
    puts "tests-child: $::t::pass passed, $::t::fail failed"
    flush stdout
}

# the stage's files, in start order: the longest first, then by name
proc ::t::run::files_of {stage only} {
    variable dir; variable block_files; variable first
    set cells [lindex [stage_cells $stage] 0]
    set out {}
    foreach f [lsort [glob -directory $dir *.test.tcl]] {
        set stem [string range [file tail $f] 0 end-9]
        if {$only ne "" && ![string match *$only* [file tail $f]]} continue
        set is_block [expr {$stem in $block_files}]
        if {$is_block != ($stage eq "block")} continue
        if {!$is_block && ![llength $cells]} continue
        lappend out $stem
    }
    set head [lmap s $first {expr {$s in $out ? $s : [continue]}}]
    return [concat $head [lmap s $out {expr {$s in $head ? [continue] : $s}}]]
}

# stage STAGE FILES MAX: run FILES as children, MAX at a time; returns the
# failed checks' names
proc ::t::run::stage {stage files max} {
    variable self; variable dir; variable after; variable state
    set state [dict create running {} done {} failed {} stage $stage]
    set waiting $files
    set t0 [clock seconds]
    set last_note $t0
    while {[llength $waiting] || [dict size [dict get $state running]]} {
        # start what may start
        foreach stem $waiting {
            if {[dict size [dict get $state running]] >= $max} break
            set deps [expr {[dict exists $after $stem] ? [dict get $after $stem] : {}}]
            set blocked 0
            foreach d $deps { if {$d in $files && $d ni [dict get $state done]} { set blocked 1 } }
            if {$blocked} continue
            set f [file join $dir $stem.test.tcl]
            # its CPU time, children included (GNU time's line, read below)
            set ch [open [list | {*}[cpu_prefix] [info nameofexecutable] $self -child $f $stage 2>@1] r]
            fconfigure $ch -buffering line -blocking 0
            fileevent $ch readable [list ::t::run::read $ch $stem]
            dict set state running $stem [dict create ch $ch t0 [clock seconds] counts ""]
            set waiting [lsearch -all -inline -not -exact $waiting $stem]
            puts "== $stem.test.tcl ($stage) started"; flush stdout
        }
        # every file that may start has; wait for a line or an end (a note of
        # what still runs every five minutes)
        set ::t::run::tick 0
        set id [after 60000 {set ::t::run::tick 1}]
        vwait ::t::run::tick
        after cancel $id
        if {[clock seconds] - $last_note >= 300 && [dict size [dict get $state running]]} {
            set last_note [clock seconds]
            set now [lmap {s r} [dict get $state running] {
                format "%s (%d min)" $s [expr {([clock seconds] - [dict get $r t0]) / 60}]
            }]
            puts "== still running after [expr {([clock seconds] - $t0) / 60}] min: [join $now {, }]"; flush stdout
        }
    }
    return [dict get $state failed]
}

# read CH STEM: one line of a child; at its end, its counts (a child that ends
# without them did not finish, whatever it printed)
proc ::t::run::read {ch stem} {
    variable state
    while {[gets $ch line] >= 0} {
        if {[regexp {^tests-child: (\d+) passed, (\d+) failed$} $line -> p f]} {
            dict set state running $stem counts [list $p $f]
        } elseif {[regexp {^tests-child-cpu: ([0-9.]+) ([0-9.]+)$} $line -> u sy]} {
            dict set state running $stem cpu [expr {$u + $sy}]
        } elseif {[regexp {^tests-child-failed: (.*)$} $line -> n]} {
            dict lappend state failed $n
        } else {
            puts "$stem| $line"
        }
    }
    flush stdout
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set rc [catch {close $ch} err]
    set r [dict get $state running $stem]
    set counts [dict get $r counts]
    if {$counts eq ""} {
        lassign {0 1} p f
        dict lappend state failed "$stem.test.tcl (did not finish)"
        puts "$stem| FAIL $stem.test.tcl did not finish: [string range $err 0 2000]"
    } else {
        lassign $counts p f
        if {$rc && !$f} {
            incr f
            dict lappend state failed "$stem.test.tcl (exited with an error)"
            puts "$stem| FAIL $stem.test.tcl exited with an error: [string range $err 0 2000]"
        }
    }
    incr ::t::pass $p
    incr ::t::fail $f
    variable times
    lappend times [list $stem [dict get $state stage] [expr {[clock seconds] - [dict get $r t0]}] \
        [expr {[dict exists $r cpu] ? round([dict get $r cpu]) : "-"}]]
    set cpu [expr {[dict exists $r cpu] ? [format "%.0f s CPU" [dict get $r cpu]] : "CPU not measured (no /usr/bin/time)"}]
    puts "== $stem.test.tcl done: $p passed, $f failed, [expr {[clock seconds] - [dict get $r t0]}] s, $cpu"
    flush stdout
    dict unset state running $stem
    dict lappend state done $stem
    set ::t::run::tick 1
}

proc ::t::run::main {argv} {
    variable stages
    set only ""; set only_stage ""; set max ""
    set pos {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a eq "-files"} { set max [lindex $argv [incr i]]; continue }
        if {$a eq "-dir"} { variable dir [file normalize [lindex $argv [incr i]]]; continue }
        lappend pos $a
    }
    lassign [concat $pos {"" ""}] only only_stage
    if {$only_stage ne "" && $only_stage ni $stages} {
        puts stderr "tests: unknown stage '$only_stage' (stages: $stages)"; exit 2
    }
    if {$max eq ""} { set max [expr {2 * [nproc]}] }
    if {![string is integer -strict $max] || $max < 1} {
        puts stderr "tests: -files must be a whole number >= 1, not '$max'"; exit 2
    }
    # Every file's pool takes one job a core (hapsim::jobs reads make's -j):
    # left to the load average, a file started beside others kept one job
    # after they ended (96_wrapper ran its rows one at a time on 2 cores,
    # 70_liberty at 1.5 of 2 cores).
    if {![info exists ::env(MAKEFLAGS)]} { set ::env(MAKEFLAGS) "" }
    if {![regexp {(?:^|\s)-j\s*\d+} $::env(MAKEFLAGS)]} {
        set ::env(MAKEFLAGS) [string trim "$::env(MAKEFLAGS) -j[nproc]"]
    }
    # every cell's views, once, before any file starts
    puts "== make views"; flush stdout
    if {[catch {::t::views} err]} {
        puts "FAIL make views: $err"
        puts "tests: 0 passed, 1 failed"
        exit 1
    }
    foreach stage $stages {
        if {$only_stage ne "" && $stage ne $only_stage} continue
        set files [files_of $stage $only]
        if {![llength $files]} continue
        set cells [lindex [stage_cells $stage] 0]
        puts "==== stage $stage[expr {[llength $cells] ? ": [join $cells {, }]" : ""}] ([llength $files] files, at most $max at a time)"
        flush stdout
        if {[llength $cells] && [llength [lmap s $files {expr {$s in $::t::run::damage_users ? $s : [continue]}}]]} {
            puts "== damaged copies of [join $cells {, }]"; flush stdout
            foreach c $cells {
                if {[catch {::t::damage $c} err]} {
                    puts "FAIL damaged copies of $c: $err"
                    incr ::t::fail
                    puts "tests: stopped before stage $stage, 1 failed:\n  damaged copies of $c"
                    return
                }
            }
        }
        set failed [stage $stage $files $max]
        if {[llength $failed]} {
            puts "tests: stopped after stage $stage, [llength $failed] failed:"
            foreach n $failed { puts "  $n" }
            break
        }
    }
}
# cpu_prefix: GNU time in front of a child, printing its CPU seconds (user,
# system; its children included) as the child's last line
proc ::t::run::cpu_prefix {} {
    if {![file executable /usr/bin/time]} { return {} }
    return [list /usr/bin/time -f "tests-child-cpu: %U %S"]
}
proc ::t::run::nproc {} {
    set n 1
    catch { set n [exec nproc] }
    return $n
}

if {[lindex $argv 0] eq "-child"} {
    ::t::run::child [lindex $argv 1] [lindex $argv 2]
    exit 0
}
set ::t::run::times {}
set ::t::run::t0 [clock seconds]
::t::run::main $argv
# where the time went: each file's wall and CPU seconds, the most CPU first
if {[llength $::t::run::times]} {
    puts "== times (wall s, CPU s), [expr {[clock seconds] - $::t::run::t0}] s in all:"
    foreach t [lsort -decreasing -command {apply {{a b} {
            set x [lindex $a 3]; set y [lindex $b 3]
            if {![string is double -strict $x]} { set x -1 }
            if {![string is double -strict $y]} { set y -1 }
            expr {$x < $y ? -1 : ($x > $y ? 1 : 0)}
        }}} $::t::run::times] {
        puts [format "   %-20s %-8s %6s %6s" {*}$t]
    }
}
puts "tests: $::t::pass passed, $::t::fail failed"
exit [expr {$::t::fail > 0}]
