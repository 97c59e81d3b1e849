#!/usr/bin/env tclsh
# hap::study: every wrapper kind at every size and corner asked for, ranked.
#
#   tclsh wrapper/study.tcl ?-ctl {2 4 8}? ?-data {16 64}? ?-corners {typ slow}?
#                           ?-kinds {A B C K1 K2}? ?-jobs N? ?-force 1? ?-out DIR?
#   make study
#   (Magic, hapcel.magicrc)  hap::study -ctl {2 4 8} -data {16 64} -corners {typ slow}
#
# Each size of each kind is one chain of `tclsh wrapper/run.tcl KIND -ctl N
# -data M -corner C`, a corner after the other (the first makes the layout,
# the next reuse it), several sizes at once; a progress line a finished row,
# with the time so far and an estimate of what is left.  Resumable: run.tcl
# makes a layout or a row again only when its inputs changed, so a second
# call, or one after an interrupted run, simulates only what is missing.
# Then the table, the ranking of each size and corner (hapw::rank: energy per
# two-phase cycle, then Cin -> Dout delay, then core area; a failed row is
# never ranked), the CSV, the report and the plot.  The whole study (spec's
# every kind, size and corner) writes study/hapcel_study.csv,
# study/hapcel_study.svg and reports/study.md; any other choice writes the
# same three under -out (default build/study).
# Exit status: 0 every row passed; 3 a row failed a check; 1 a step that
# could not run (its row is listed as failed); 2 a bad option or `nokit`.
set here [file dirname [file normalize [info script]]]
if {![info exists ::hapw_pdk]} { set ::hapw_pdk [expr {[info exists env(PDK)] ? $env(PDK) : ""}] }
source [file join $here run.tcl]

proc hapw::study_say {msg} { puts "hap study: $msg"; flush stdout }

# study_options ARGV: dict ctl data corners kinds jobs force out; a bad one
# is an error naming what is offered.
proc hapw::study_options {argv} {
    set o [parse hap::study [dict create ctl [spec ctl] data [spec data] corners [spec corners] \
                                 kinds [spec kinds] jobs "" force 0 out ""] $argv]
    foreach {opt key} {ctl ctl data data corners corners kinds kinds} {
        set vals [dict get $o $opt]
        if {![llength $vals]} { error "hap::study: -$opt is empty (offered: [join [spec $key] {, }])" }
        foreach v $vals {
            if {$v ni [spec $key]} {
                error "hap::study: -$opt '$v' is not offered (offered: [join [spec $key] {, }])"
            }
        }
        if {[llength [lsort -unique $vals]] != [llength $vals]} { error "hap::study: -$opt '$vals' names a value twice" }
    }
    if {[dict get $o force] ni {0 1}} { error "hap::study: -force must be 0 or 1, not '[dict get $o force]'" }
    return $o
}

# study_whole O: the options ask for the whole study of spec.tcl
proc hapw::study_whole {o} {
    foreach {opt key} {ctl ctl data data corners corners kinds kinds} {
        if {[lsort [dict get $o $opt]] ne [lsort [spec $key]]} { return 0 }
    }
    return 1
}

# study_paths O: where the CSV, plot and report go
proc hapw::study_paths {o} {
    if {[study_whole $o] && [dict get $o out] eq ""} {
        return [dict create csv [file join $hapw::root study hapcel_study.csv] \
                    svg [file join $hapw::root study hapcel_study.svg] \
                    md [file join $hapw::root reports study.md]]
    }
    set out [dict get $o out]
    if {$out eq ""} { set out [file join $hapw::root build study] }
    set out [file normalize $out]
    if {[string first [file join $hapw::root build]/ $out/] != 0} { error "hap::study: -out $out is not under [file join $hapw::root build]" }
    return [dict create csv [file join $out hapcel_study.csv] svg [file join $out hapcel_study.svg] \
                md [file join $out study.md]]
}

# study_steps O: the chains, largest first (they take longest): a list of
# {kind ctl data corners}
proc hapw::study_steps {o} {
    set chains {}
    foreach data [lsort -integer -decreasing [dict get $o data]] {
        foreach ctl [lsort -integer -decreasing [dict get $o ctl]] {
            foreach k [dict get $o kinds] { lappend chains [list $k $ctl $data [dict get $o corners]] }
        }
    }
    return $chains
}

# hms SECONDS: "1 h 02 min", "12 min 05 s", "40 s"
proc hapw::hms {s} {
    set s [expr {int(round($s))}]
    if {$s >= 3600} { return [format "%d h %02d min" [expr {$s / 3600}] [expr {($s % 3600) / 60}]] }
    if {$s >= 60} { return [format "%d min %02d s" [expr {$s / 60}] [expr {$s % 60}]] }
    return "$s s"
}

# ---------------------------------------------------------------- the runs
# study_run O: runs every chain, at most JOBS sizes at once; returns the
# rows (dicts), one per kind, size and corner, in the chains' order; a step
# that could not run gives a failed row naming why.
proc hapw::study_run {o} {
    variable study
    set chains [study_steps $o]
    # a size a core: a row's steps are mostly one thread (ORFS's, Magic's,
    # one ngspice; global routing's threads and the device-capacitance deck
    # beside the bench are short), and halving left one of two cores idle
    # once the other test files had ended (96_wrapper: 2013 s wall, 1937 s
    # CPU on 2 cores)
    set jobs [hapsim::jobs [dict get $o jobs]]
    set total [expr {[llength $chains] * [llength [dict get $o corners]]}]
    set study [dict create pending $chains active 0 done 0 total $total t0 [clock milliseconds] \
                   status {} force [dict get $o force]]
    study_say "[llength $chains] layouts, $total rows, [llength [dict get $o corners]] corner(s) each; $jobs size(s) at a time"
    while {[llength [dict get $study pending]] || [dict get $study active]} {
        while {[dict get $study active] < $jobs && [llength [dict get $study pending]]} {
            set rest [lassign [dict get $study pending] chain]
            dict set study pending $rest
            dict incr study active
            study_next $chain
        }
        vwait hapw::study
    }
    set rows {}
    foreach chain $chains {
        lassign $chain k ctl data corners
        foreach c $corners {
            set design [design $k $ctl $data]
            set st [dict get $study status "$design $c"]
            set f [file join $hapw::root build wrapper $design $c row.tcl]
            if {$st in {0 3} && [file exists $f]} {
                lappend rows [hapsim::load_result $f]
            } else {
                lappend rows [failed_row $k $ctl $data $c "no row: wrapper/run.tcl ended with status $st"]
            }
        }
    }
    return $rows
}
# study_next CHAIN: starts CHAIN's first corner; the rest follow as each ends
proc hapw::study_next {chain} {
    lassign $chain k ctl data corners
    set rest [lassign $corners c]
    set cmd [list tclsh [file join $hapw::here run.tcl] $k -ctl $ctl -data $data -corner $c \
                 -force [dict get $hapw::study force]]
    set ch [open |[concat $cmd [list 2>@1]] r]
    fconfigure $ch -blocking 0 -buffering line
    fileevent $ch readable [list hapw::study_line $ch [list $k $ctl $data $rest] $c]
}
proc hapw::study_line {ch chain corner} {
    variable study
    while {[gets $ch l] >= 0} { puts $l; flush stdout }
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    set st 0
    if {[catch {close $ch} err opts]} {
        set ec [dict get $opts -errorcode]
        set st [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : "'$err'"}]
    }
    lassign $chain k ctl data rest
    set design [design $k $ctl $data]
    dict set study status "$design $corner" $st
    dict incr study done
    set el [expr {([clock milliseconds] - [dict get $study t0]) / 1000.0}]
    set done [dict get $study done]; set total [dict get $study total]
    set left [expr {$el / $done * ($total - $done)}]
    set what [expr {$st == 0 ? "passed" : $st == 3 ? "FAILED a check" : "did not finish (status $st)"}]
    study_say "\[$done/$total\] $k ${ctl}x$data $corner $what; [hms $el] so far, about [hms $left] left"
    if {[llength $rest]} {
        study_next [list $k $ctl $data $rest]
    } else {
        dict incr study active -1
    }
}
# failed_row KIND CTL DATA CORNER WHY: a row with no figures
proc hapw::failed_row {k ctl data corner why} {
    set r [dict create wrapper $k ctl $ctl data $data corner $corner verdict failed failed [list run] \
               checks [dict create run [list $why]]]
    foreach c $hapw::columns { if {![dict exists $r $c]} { dict set r $c "" } }
    return $r
}

# ---------------------------------------------------------------- ranking
# study_groups ROWS: dict "ctl data corner" -> rows, in the rows' order
proc hapw::study_groups {rows} {
    set g [dict create]
    foreach r $rows { dict lappend g [list [dict get $r ctl] [dict get $r data] [dict get $r corner]] $r }
    return $g
}
# study_ranking ROWS: dict "ctl data corner" -> {ranked kinds} {failed kinds}
proc hapw::study_ranking {rows} {
    set out [dict create]
    dict for {key rs} [study_groups $rows] {
        lassign [rank $rs] ok bad
        dict set out $key [list [lmap r $ok {dict get $r wrapper}] [lmap r $bad {dict get $r wrapper}]]
    }
    return $out
}
# study_wins RANKING: dict kind -> the groups it ranks first in
proc hapw::study_wins {ranking} {
    set w [dict create]
    dict for {key v} $ranking {
        set best [lindex $v 0 0]
        if {$best ne ""} { dict lappend w $best $key }
    }
    return $w
}

# ---------------------------------------------------------------- outputs
proc hapw::study_csv {rows file} {
    file mkdir [file dirname $file]
    set h [open $file w]
    puts $h [csv_head]
    foreach r $rows { puts $h [csv_row $r] }
    close $h
}
proc hapw::study_table {rows} {
    set lines [list [format "%-3s %3s %4s %-4s %9s %9s %8s %8s %8s %9s  %s" kind ctl data corn \
        fJ/cycle control delay_ps GC_ps GC_min core_um2 verdict]]
    foreach r $rows {
        if {[dict get $r energy_fj] eq ""} {
            lappend lines [format "%-3s %3s %4s %-4s %s" [dict get $r wrapper] [dict get $r ctl] \
                [dict get $r data] [dict get $r corner] "FAILED: [join [dict get $r failed] {, }]"]
            continue
        }
        lappend lines [format "%-3s %3s %4s %-4s %9.1f %9.1f %8.1f %8.1f %8.1f %9.1f  %s" \
            [dict get $r wrapper] [dict get $r ctl] [dict get $r data] [dict get $r corner] \
            [dict get $r energy_fj] [dict get $r control_fj] [dict get $r delay_ps] \
            [dict get $r gc_width_mean_ps] [dict get $r gc_width_min_ps] [dict get $r core_area_um2] \
            [expr {[dict get $r verdict] eq "pass" ? "pass" : "FAILED: [join [dict get $r failed] {, }]"}]]
    }
    return $lines
}

# study_svg ROWS CORNER FILE: energy and delay against ctl, a panel each per
# data width, one line per kind, at CORNER; failed rows are left out of the
# lines (a gap) and named under the plot
proc hapw::study_svg {rows corner file} {
    set kinds {}; set ctls {}; set datas {}
    foreach r $rows {
        if {[dict get $r corner] ne $corner} continue
        foreach {v var} [list [dict get $r wrapper] kinds [dict get $r ctl] ctls [dict get $r data] datas] {
            if {$v ni [set $var]} { lappend $var $v }
        }
    }
    set ctls [lsort -integer $ctls]; set datas [lsort -integer $datas]
    set colours {A #1f77b4 B #ff7f0e C #2ca02c K1 #d62728 K2 #9467bd}
    set W 300; set H 210; set ml 62; set mr 14; set mt 28; set mb 40
    set figs {energy_fj "energy per two-phase cycle (fJ)" delay_ps "Cin to Dout delay (ps)"}
    set pw [expr {[llength $datas] * $W}]; set ph [expr {2 * $H + 46}]
    set s [list "<svg xmlns=\"http://www.w3.org/2000/svg\" width=\"$pw\" height=\"$ph\" font-family=\"sans-serif\" font-size=\"11\">" \
               "<rect width=\"$pw\" height=\"$ph\" fill=\"white\"/>"]
    set failed {}
    set row 0
    foreach {key label} $figs {
        set col 0
        foreach d $datas {
            set x0 [expr {$col * $W + $ml}]; set y0 [expr {$row * $H + $mt}]
            set iw [expr {$W - $ml - $mr}]; set ih [expr {$H - $mt - $mb}]
            set pts [dict create]; set vals {}
            foreach r $rows {
                if {[dict get $r corner] ne $corner || [dict get $r data] != $d} continue
                if {[dict get $r verdict] ne "pass" || ![string is double -strict [dict get $r $key]]} {
                    lappend failed "[dict get $r wrapper] [dict get $r ctl]x$d"; continue
                }
                dict lappend pts [dict get $r wrapper] [list [dict get $r ctl] [dict get $r $key]]
                lappend vals [dict get $r $key]
            }
            lappend s "<text x=\"[expr {$x0 + $iw / 2}]\" y=\"[expr {$y0 - 10}]\" text-anchor=\"middle\" font-weight=\"bold\">data $d, $corner: $label</text>"
            lappend s "<rect x=\"$x0\" y=\"$y0\" width=\"$iw\" height=\"$ih\" fill=\"none\" stroke=\"#888\"/>"
            if {[llength $vals]} {
                set lo [tcl::mathfunc::min {*}$vals]; set hi [tcl::mathfunc::max {*}$vals]
                set pad [expr {($hi - $lo) * 0.08 + 1e-9 + ($hi == $lo ? abs($hi) * 0.05 + 1 : 0)}]
                set lo [expr {$lo - $pad}]; set hi [expr {$hi + $pad}]
                # x: ctl on a log2 axis
                set xs [lmap c $ctls {expr {log($c) / log(2)}}]
                set xl [tcl::mathfunc::min {*}$xs]; set xh [tcl::mathfunc::max {*}$xs]
                if {$xh == $xl} { set xl [expr {$xl - 1}]; set xh [expr {$xh + 1}] }
                set X [list apply {{c x0 iw xl xh} {expr {$x0 + 10 + ($iw - 20) * (log($c) / log(2) - $xl) / ($xh - $xl)}}}]
                set Y [list apply {{v y0 ih lo hi} {expr {$y0 + $ih - $ih * ($v - $lo) / ($hi - $lo)}}}]
                foreach c $ctls {
                    set x [{*}$X $c $x0 $iw $xl $xh]
                    lappend s [format {<text x="%.1f" y="%d" text-anchor="middle">%d</text>} $x [expr {$y0 + $ih + 14}] $c]
                }
                lappend s "<text x=\"[expr {$x0 + $iw / 2}]\" y=\"[expr {$y0 + $ih + 28}]\" text-anchor=\"middle\">control inputs (ctl)</text>"
                foreach f {0 0.5 1} {
                    set v [expr {$lo + $f * ($hi - $lo)}]
                    lappend s [format {<text x="%d" y="%.1f" text-anchor="end">%.0f</text>} [expr {$x0 - 4}] [expr {[{*}$Y $v $y0 $ih $lo $hi] + 4}] $v]
                }
                foreach k $kinds {
                    if {![dict exists $pts $k]} continue
                    set p [lmap xy [lsort -integer -index 0 [dict get $pts $k]] {
                        lassign $xy c v
                        format %.1f,%.1f [{*}$X $c $x0 $iw $xl $xh] [{*}$Y $v $y0 $ih $lo $hi]
                    }]
                    set colour [expr {[dict exists $colours $k] ? [dict get $colours $k] : "#000"}]
                    lappend s "<polyline fill=\"none\" stroke=\"$colour\" stroke-width=\"2\" points=\"[join $p { }]\"><title>$k</title></polyline>"
                    foreach xy [split [join $p { }] { }] {
                        lassign [split $xy ,] x y
                        lappend s "<circle cx=\"$x\" cy=\"$y\" r=\"2.5\" fill=\"$colour\"/>"
                    }
                }
            } else {
                lappend s "<text x=\"[expr {$x0 + $iw / 2}]\" y=\"[expr {$y0 + $ih / 2}]\" text-anchor=\"middle\">no passing row</text>"
            }
            incr col
        }
        incr row
    }
    # legend
    set x 10
    foreach k $kinds {
        set colour [expr {[dict exists $colours $k] ? [dict get $colours $k] : "#000"}]
        lappend s "<line x1=\"$x\" y1=\"[expr {$ph - 22}]\" x2=\"[expr {$x + 18}]\" y2=\"[expr {$ph - 22}]\" stroke=\"$colour\" stroke-width=\"3\"/>"
        lappend s "<text x=\"[expr {$x + 22}]\" y=\"[expr {$ph - 18}]\">$k</text>"
        incr x 52
    }
    set failed [lsort -unique $failed]
    if {[llength $failed]} {
        lappend s "<text x=\"$x\" y=\"[expr {$ph - 18}]\">failed, not drawn: [join $failed {, }]</text>"
    }
    lappend s "</svg>"
    file mkdir [file dirname $file]
    set h [open $file w]; puts $h [join $s \n]; close $h
}

# study_md ROWS RANKING O PATHS: the report
proc hapw::study_md {rows ranking o paths} {
    set cmd "hap::study -ctl {[dict get $o ctl]} -data {[dict get $o data]} -corners {[dict get $o corners]}"
    if {[lsort [dict get $o kinds]] ne [lsort [spec kinds]]} { append cmd " -kinds {[dict get $o kinds]}" }
    set L [list "# The wrapper study" "" \
        "Made by `$cmd` (`tclsh wrapper/study.tcl`, `make study`), which runs" \
        "`tclsh wrapper/run.tcl KIND -ctl N -data M -corner C` for every row; the" \
        "rows are in [file tail [dict get $paths csv]], the plot in [file tail [dict get $paths svg]]." \
        "Each row: the wrapper routed by ORFS, the kit's DRC and LVS, Magic's" \
        "extraction, and the bench (reports/wrappers.md: the rivals, the bench," \
        "the checks).  Bench settings (spec.tcl `wrapper`): [spec period] ns between" \
        "events, [spec warmup] warm-up and [spec measured] measured events (energy per two-phase cycle:" \
        "the measured events' supply energy over their [expr {[spec measured] / 2}] cycle(s)), [spec load] pF on Cout and each Dout." \
        "Ranked per size and corner: least energy per cycle, then least" \
        "Cin\[N-1\] -> Dout\[M-1\] delay, then least core area; a row that failed" \
        "any check is not ranked." ""]
    lappend L "## Ranking" "" "| ctl | data | corner | ranking (best first) | failed |" "|---|---|---|---|---|"
    dict for {key v} $ranking {
        lassign $key ctl data corner
        lappend L "| $ctl | $data | $corner | [join [lindex $v 0] {, }] | [join [lindex $v 1] {, }] |"
    }
    set wins [study_wins $ranking]
    lappend L "" "First places: [join [lmap k [dict keys $wins] {string cat $k " " [llength [dict get $wins $k]]}] {, }] of [dict size $ranking] size-and-corner groups." ""
    lappend L "## Rows" "" "| kind | ctl | data | corner | fJ/cycle | control fJ | data flops fJ | delay ps | GC mean ps | GC least ps | core um2 | cells um2 | verdict |" \
        "|---|---|---|---|---|---|---|---|---|---|---|---|---|"
    foreach r $rows {
        set f [lmap c {energy_fj control_fj data_fj delay_ps gc_width_mean_ps gc_width_min_ps core_area_um2 cell_area_um2} {
            set x [dict get $r $c]; expr {[string is double -strict $x] ? [format %.1f $x] : "-"}
        }]
        lappend L "| [dict get $r wrapper] | [dict get $r ctl] | [dict get $r data] | [dict get $r corner] | [join $f { | }] | [expr {[dict get $r verdict] eq "pass" ? "pass" : "failed: [join [dict get $r failed] {, }]"}] |"
    }
    lappend L "" "## What each rival costs" "" \
        "Against the best passing row of the same size and corner (differences of the" \
        "measured figures; control = the wrapper's supply energy less the data flops')." ""
    dict for {key rs} [study_groups $rows] {
        lassign $key ctl data corner
        lassign [rank $rs] ok bad
        if {![llength $ok]} { lappend L "- ${ctl}x$data $corner: no passing row."; continue }
        set best [lindex $ok 0]
        set parts {}
        foreach r [lrange $ok 1 end] {
            lappend parts [format "%s +%.1f fJ (control %+.1f, data flops %+.1f), delay %+.1f ps, area %+.0f um2" \
                [dict get $r wrapper] \
                [expr {[dict get $r energy_fj] - [dict get $best energy_fj]}] \
                [expr {[dict get $r control_fj] - [dict get $best control_fj]}] \
                [expr {[dict get $r data_fj] - [dict get $best data_fj]}] \
                [expr {[dict get $r delay_ps] - [dict get $best delay_ps]}] \
                [expr {[dict get $r core_area_um2] - [dict get $best core_area_um2]}]]
        }
        lappend L [format "- %sx%s %s: %s first (%.1f fJ, control %.1f fJ = %.0f %%, %.1f ps); %s." $ctl $data $corner \
            [dict get $best wrapper] [dict get $best energy_fj] [dict get $best control_fj] \
            [expr {100.0 * [dict get $best control_fj] / [dict get $best energy_fj]}] [dict get $best delay_ps] \
            [expr {[llength $parts] ? [join $parts {; }] : "no other passing row"}]]
    }
    file mkdir [file dirname [dict get $paths md]]
    set h [open [dict get $paths md] w]; puts $h [join $L \n]; close $h
}

# study ARGS: the command (tclsh driver and Magic's hap::study); returns the rows
proc hapw::study {args} {
    set o [study_options $args]
    kit_check
    set paths [study_paths $o]
    set rows [study_run $o]
    set ranking [study_ranking $rows]
    foreach l [study_table $rows] { study_say $l }
    dict for {key v} $ranking {
        lassign $key ctl data corner
        study_say "ranking ${ctl}x$data $corner (energy, then delay, then area): [join [lindex $v 0] {, }][expr {[llength [lindex $v 1]] ? "; failed, not ranked: [join [lindex $v 1] {, }]" : ""}]"
    }
    study_csv $rows [dict get $paths csv]
    study_svg $rows [lindex [dict get $o corners] 0] [dict get $paths svg]
    study_md $rows $ranking $o $paths
    study_say "wrote [dict get $paths csv], [dict get $paths svg], [dict get $paths md]"
    return $rows
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {hapw::study {*}$argv} rows]} {
        puts stderr "hap study: [regsub {^hap::study: } $rows {}]"
        exit [expr {[regexp {^(hap::study: |nokit: |missing view )} $rows] ? 2 : 1}]
    }
    set st 0
    foreach r $rows {
        if {[dict get $r verdict] eq "pass"} continue
        set st [expr {"run" in [dict get $r failed] ? 1 : ($st == 1 ? 1 : 3)}]
    }
    exit $st
}
