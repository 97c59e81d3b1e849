# The wrapper study (hap::study, wrapper/study.tcl): its options, its ranking
# per size and corner, its CSV, plot and report on rows written here, and the
# command end to end on the 4 x 16 typ rows 96_wrapper made (every row reused:
# nothing simulated twice), then with one row's result removed, as an
# interrupted run leaves it (only that row is made again).
source [file join $::t::root wrapper study.tcl]
proc ::t::s_run {args} {
    set cwd [pwd]; cd $::t::root
    set rc [catch {exec tclsh wrapper/study.tcl {*}$args 2>@1} out opts]
    cd $cwd
    return [list [expr {$rc ? [lindex [dict get $opts -errorcode] 2] : 0}] $out]
}
proc ::t::s_slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }

# --- options ------------------------------------------------------------------------
foreach {args want} {
    {-ctl 3}               "*-ctl '3' is not offered (offered: 2, 4, 8)*"
    {-data {16 32}}        "*-data '32' is not offered (offered: 16, 64)*"
    {-corners fast}        "*-corners 'fast' is not offered (offered: typ, slow)*"
    {-kinds {A Q}}         "*-kinds 'Q' is not offered (offered: A, B, C, K1, K2)*"
    {-ctl {}}              "*-ctl is empty (offered: 2, 4, 8)*"
    {-ctl {4 4}}           "*-ctl '4 4' names a value twice*"
    {-force 2}             "*-force must be 0 or 1*"
    {-size 4}              "*unknown option '-size'*"
    {-ctl}                 "*option '-ctl' needs a value*"
    {-out /tmp/elsewhere}  "*-out /tmp/elsewhere is not under*"
} {
    ::t::check "study: `study.tcl $args` is refused with status 2, naming what is offered" [list apply {{args want} {
        lassign [::t::s_run {*}$args] code out
        if {$code != 2 || ![string match $want $out]} { error "exit $code: $out" }
        expr 1
    }} $args $want]
}
::t::check "study: another kit is nokit (status 2)" {
    set old $::env(PDK); set ::env(PDK) nokit
    set r [catch {::t::s_run -ctl 4} res]
    set ::env(PDK) $old
    if {$r} { error $res }
    lassign $res code out
    if {$code != 2 || ![string match "*nokit*" $out]} { error "exit $code: $out" }
    expr 1
}
::t::check "study: the whole study writes the committed files, any other choice build/study" {
    set whole [hapw::study_paths [hapw::study_options {}]]
    set part [hapw::study_paths [hapw::study_options {-ctl 4}]]
    if {[dict get $whole csv] ne [file join $::t::root study hapcel_study.csv]} { error "whole: $whole" }
    if {[dict get $whole md] ne [file join $::t::root reports study.md]} { error "whole: $whole" }
    if {[dict get $part csv] ne [file join $::t::root build study hapcel_study.csv]} { error "part: $part" }
    expr 1
}
::t::check "study: the chains run the largest size first, every kind at every size" {
    set c [hapw::study_steps [hapw::study_options {-ctl {2 8} -data {16 64} -kinds {A C}}]]
    set want {{A 8 64 {typ slow}} {C 8 64 {typ slow}} {A 2 64 {typ slow}} {C 2 64 {typ slow}}
              {A 8 16 {typ slow}} {C 8 16 {typ slow}} {A 2 16 {typ slow}} {C 2 16 {typ slow}}}
    if {$c ne [list {*}$want]} { error $c }
    expr 1
}

# --- ranking per size and corner, on rows written here ---------------------------------
proc ::t::s_r {k ctl corner e d a {v pass}} {
    set r [dict create wrapper $k ctl $ctl data 16 corner $corner energy_fj $e control_fj [expr {$e / 4.0}] \
        data_fj [expr {$e * 0.75}] delay_ps $d gc_width_mean_ps 500 gc_width_min_ps 490 \
        core_area_um2 $a cell_area_um2 [expr {$a / 3.0}] verdict $v failed [expr {$v eq "pass" ? "" : "swing"}] \
        checks [dict create swing [expr {$v eq "pass" ? {} : {runt}}]]]
    return $r
}
# two groups (ctl 2 and 8 at typ): in each, the ranking must not depend on the rows' order
set ::s_rows [list [::t::s_r A 2 typ 300 90 10] [::t::s_r C 2 typ 200 95 12] [::t::s_r B 2 typ 250 80 11] \
                   [::t::s_r A 8 typ 500 100 20] [::t::s_r C 8 typ 520 70 18] [::t::s_r B 8 typ 100 60 9 failed]]
foreach {name rows} [list "in the rows' order" $::s_rows "in reverse order" [lreverse $::s_rows]] {
    ::t::check "study: ranking per size and corner, $name (least energy first; a failed row never ranked)" [list apply {{rows} {
        set r [hapw::study_ranking $rows]
        set g2 [dict get $r {2 16 typ}]; set g8 [dict get $r {8 16 typ}]
        if {[lindex $g2 0] ne {C B A} || [lindex $g2 1] ne {}} { error "2x16: $g2" }
        if {[lindex $g8 0] ne {A C} || [lindex $g8 1] ne {B}} { error "8x16: $g8" }
        expr 1
    }} $rows]
}
::t::check "study: first places count the best of each group (C at 2x16, A at 8x16)" {
    set w [hapw::study_wins [hapw::study_ranking $::s_rows]]
    if {[lsort -stride 2 $w] ne {A {{8 16 typ}} C {{2 16 typ}}}} { error $w }
    expr 1
}
::t::must_fail "study: a ranking with best and worst swapped is caught" {
    set r [hapw::study_ranking $::s_rows]
    set g [lindex [dict get $r {2 16 typ}] 0]
    set swapped [lreplace [lreplace $g 0 0 [lindex $g end]] end end [lindex $g 0]]
    if {$swapped ne {C B A}} { error "ranking $swapped is not C B A" }
} "ranking A B C is not C B A"

# --- CSV, plot and report, from the same rows -------------------------------------------
set ::s_dir [file join $::t::build study_cases]
file delete -force $::s_dir
::t::check "study: the CSV holds every row, failed ones too, and reads back" {
    set o [hapw::study_options [list -ctl {2 8} -data 16 -corners typ -kinds {A B C} -out $::s_dir]]
    set ::s_paths [hapw::study_paths $o]
    hapw::study_csv $::s_rows [dict get $::s_paths csv]
    set back [hapw::csv_read [::t::s_slurp [dict get $::s_paths csv]]]
    if {[llength $back] != 6} { error "[llength $back] rows" }
    if {[dict get [lindex $back 5] verdict] ne "failed" || [dict get [lindex $back 1] energy_fj] != 200} { error [lindex $back 1] }
    expr 1
}
::t::check "study: a step that could not run is a failed row with no figures, never ranked" {
    set f [hapw::failed_row K1 2 16 typ "no row: wrapper/run.tcl ended with status 1"]
    if {[dict get $f verdict] ne "failed" || [dict get $f energy_fj] ne ""} { error $f }
    set r [hapw::study_ranking [concat $::s_rows [list $f]]]
    if {[lindex [dict get $r {2 16 typ}] 1] ne {K1}} { error [dict get $r {2 16 typ}] }
    # the CSV and the table take it as it is
    hapw::csv_row $f
    if {![string match "*FAILED: run*" [lindex [hapw::study_table [list $f]] 1]]} { error [hapw::study_table [list $f]] }
    expr 1
}
::t::check "study: the plot is an SVG under 100 kB, a line per kind and panel, the failed row named" {
    hapw::study_svg $::s_rows typ [dict get $::s_paths svg]
    set svg [::t::s_slurp [dict get $::s_paths svg]]
    if {[file size [dict get $::s_paths svg]] >= 100000} { error "[file size [dict get $::s_paths svg]] bytes" }
    if {![string match "<svg *" $svg] || ![string match "*</svg>*" $svg]} { error "not an svg" }
    # 2 figures x 1 data width: A and C have two points, B one (its 8x16 row failed)
    set lines [regexp -all -inline {<title>([A-Z0-9]+)</title>} $svg]
    set kinds [lmap {m k} $lines {set k}]
    if {[lsort $kinds] ne {A A B B C C}} { error "lines: $kinds" }
    if {![string match "*failed, not drawn: B 8x16*" $svg]} { error "the failed row is not named" }
    expr 1
}
::t::check "study: the plot puts the higher energy higher (A above C at ctl 2)" {
    set svg [::t::s_slurp [dict get $::s_paths svg]]
    # the first panel is energy at data 16; each polyline's first point is ctl 2
    set y {}
    foreach {m pts k} [regexp -all -inline {points="([^"]*)"><title>([A-Z0-9]+)</title>} $svg] {
        if {![dict exists $y $k]} { dict set y $k [lindex [split [lindex $pts 0] ,] 1] }
    }
    # SVG y grows downwards: A (300 fJ) above C (200 fJ) has the smaller y
    if {!([dict get $y A] < [dict get $y C])} { error "A at y [dict get $y A], C at y [dict get $y C]" }
    expr 1
}
::t::check "study: the report names its command, ranks each group and says what each rival costs" {
    set o [hapw::study_options [list -ctl {2 8} -data 16 -corners typ -kinds {A B C} -out $::s_dir]]
    hapw::study_md $::s_rows [hapw::study_ranking $::s_rows] $o $::s_paths
    set md [::t::s_slurp [dict get $::s_paths md]]
    foreach want {"hap::study -ctl {2 8} -data {16} -corners {typ} -kinds {A B C}" "| 2 | 16 | typ | C, B, A |  |"
                  "| 8 | 16 | typ | A, C | B |" "## What each rival costs" "2x16 typ: C first (200.0 fJ"
                  "B +50.0 fJ"} {
        if {[string first $want $md] < 0} { error "no '$want' in the report" }
    }
    expr 1
}

# --- the command end to end on 96_wrapper's rows -----------------------------------------
::t::views
set ::s_out [file join $::t::build study_ci]
::t::check "study: 4 x 16 typ, every kind: each row reused from 96_wrapper (nothing simulated), ranked as the rows say" {
    file delete -force $::s_out
    lassign [::t::s_run -ctl 4 -data 16 -corners typ -out $::s_out] code out
    puts [join [lmap l [split $out \n] {string cat "     " $l}] \n]
    if {$code} { error "study.tcl exit $code" }
    set reused [regexp -all {row up to date} $out]
    if {$reused != 5 || [regexp {bench [0-9.]+ s} $out]} { error "$reused rows reused; a bench ran" }
    if {![regexp {\[5/5\] } $out]} { error "no progress line for the fifth row" }
    set rows [hapw::csv_read [::t::s_slurp [file join $::s_out hapcel_study.csv]]]
    set want [lmap r [lindex [hapw::rank $rows] 0] {dict get $r wrapper}]
    if {![regexp -line {ranking 4x16 typ \(energy, then delay, then area\): (.*)$} $out -> got]} { error "no ranking line" }
    if {[join $want {, }] ne $got} { error "printed '$got', the rows rank '[join $want {, }]'" }
    expr 1
}
::t::check "study: the row an interrupted run left unmade is made again, the others reused" {
    set f [file join $::t::build wrapper [hapw::design C 4 16] typ row.tcl]
    if {![file exists $f]} { error "no $f" }
    file delete $f
    lassign [::t::s_run -ctl 4 -data 16 -corners typ -kinds {A C} -out $::s_out] code out
    if {$code} { error "study.tcl exit $code: [string range $out end-800 end]" }
    if {[regexp -all {row up to date} $out] != 1 || [regexp -all {hapw_c_4x16 typ bench} $out] != 1} {
        error "not one row reused and C's bench run once: [string range $out end-1500 end]"
    }
    if {![file exists $f]} { error "C's row was not written again" }
    expr 1
}
