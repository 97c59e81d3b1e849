# Step 2: the generators and their views.  Every cell of the catalogue is drawn
# by hap::cell from the kit's device generators, its views written by
# hap::views; bad input is a clear error; two runs give the same bytes; a
# failed command in batch Magic ends it with a non-zero status.

# Run Tcl inside Magic (PDK, and PDK_ROOT when given) in a fresh folder;
# returns {RESULT|ERROR message} (the message may hold several lines), and
# leaves Magic's exit status in ::t::magic_rc and its whole output in
# ::t::magic_out.
proc ::t::magic_eval {dir pdk script {pdk_root ""}} {
    file delete -force $dir
    file mkdir $dir
    set cwd [pwd]; cd $dir
    set saved [list $::env(PDK) $::env(PDK_ROOT)]
    set ::env(PDK) $pdk
    if {$pdk_root ne ""} { set ::env(PDK_ROOT) $pdk_root }
    set ::env(HAP_EVAL) $script
    set rc [catch {exec magic -dnull -noconsole -rcfile $::t::root/hapcel.magicrc \
                       $::t::root/tests/magic_eval.tcl 2>@1} out opts]
    lassign $saved ::env(PDK) ::env(PDK_ROOT)
    cd $cwd
    set ::t::magic_rc 0
    if {$rc} {
        # exec adds this line when the status is not 0
        regsub {\nchild process exited abnormally$} $out {} out
        set ::t::magic_rc -1
        lassign [dict get $opts -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} { set ::t::magic_rc $code }
    }
    set ::t::magic_out $out
    if {[regexp {(?:^|\n)(RESULT|ERROR): (.*)$} $out -> kind msg]} { return [list $kind $msg] }
    return [list NONE [string range $out end-500 end]]
}

# Run a job file in batch Magic as a user would (magic ... job.tcl) in a fresh
# folder; returns {exit-status stdout+stderr}.
proc ::t::magic_job {dir job} {
    file delete -force $dir
    file mkdir $dir
    set f [open $dir/job.tcl w]; puts $f $job; close $f
    set cwd [pwd]; cd $dir
    set rc [catch {exec magic -dnull -noconsole -rcfile $::t::root/hapcel.magicrc job.tcl 2>@1} out opts]
    cd $cwd
    set status 0
    if {$rc} {
        set status -1
        lassign [dict get $opts -errorcode] kind pid code
        if {$kind eq "CHILDSTATUS"} { set status $code }
    }
    return [list $status $out]
}

proc ::t::slurp {file} { set f [open $file]; set txt [read $f]; close $f; return $txt }

# What Magic printed after it loaded the driver, up to the RESULT/ERROR line.
proc ::t::magic_chatter {} {
    set out $::t::magic_out
    regexp {Loading "[^"]*magic_eval.tcl" from command line\.\n(.*)$} $out -> out
    regsub {(?:^|\n)(RESULT|ERROR): .*$} $out {} out
    return [string trim $out]
}

# The per-cell gates, each on the text it judges (so the synthetic cases
# below run the same code); each returns 1 or raises naming what failed.
namespace eval ::views {
    variable site   [dict get $::hapspec row site]
    variable height [dict get $::hapspec row height]
    # how far off a whole number of sites (in sites) and off the row height (um)
    # a LEF SIZE may be: floating-point noise only
    variable size_tol 1e-6
}
# Magic's own DRC report: its count must be there and be 0
proc ::views::magic_drc {txt} {
    if {![regexp {magic drc errors: (\d+)} $txt -> n]} { error "no count in report" }
    if {$n != 0} { error "magic DRC: $n error(s): $txt" }
    return 1
}
# a LEF's SIZE: at least one whole site wide, one row high
proc ::views::size {lef} {
    variable site; variable height; variable size_tol
    if {![regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $lef -> w h]} { error "no SIZE" }
    set sites [expr {$w / $site}]
    if {abs($sites - round($sites)) > $size_tol || round($sites) < 1} { error "width $w is not whole sites of $site" }
    if {abs($h - $height) > $size_tol} { error "height $h is not the row's $height" }
    return 1
}
# an extraction SP of CELL: its .subckt line lists PORTS, its devices are kit
# devices and as many of each model as the CDL's M cards, every port has a
# parasitic capacitance above 0
proc ::views::extraction {cell sp cdl ports} {
    if {![regexp -line "^\\.subckt $cell [join $ports { }]\$" $sp]} {
        error "subckt line is not '.subckt $cell $ports'"
    }
    set want [dict create]
    foreach l [split $cdl \n] {
        if {[regexp {^[Mm]\S*\s+\S+\s+\S+\s+\S+\s+\S+\s+(\S+)} $l -> model]} { dict incr want $model }
    }
    if {![dict size $want]} { error "no M cards in the CDL" }
    set got [dict create]
    foreach l [split $sp \n] {
        if {[regexp {^X\d+ \S+ \S+ \S+ \S+ (\S+) .*as=.*ps=.*w=} $l -> model]} { dict incr got $model }
        if {[regexp {^X} $l] && ![regexp {^X\d+ \S+ \S+ \S+ \S+ sg13_lv_[np]mos } $l]} {
            error "not a kit device with areas: $l"
        }
    }
    set bad {}
    foreach m [lsort -unique [concat [dict keys $want] [dict keys $got]]] {
        set w [expr {[dict exists $want $m] ? [dict get $want $m] : 0}]
        set g [expr {[dict exists $got $m] ? [dict get $got $m] : 0}]
        if {$w != $g} { lappend bad "$m: $g extracted, the CDL has $w" }
    }
    foreach p $ports {
        set caps [regexp -all -inline -line "^C\\d+ (?:\\S+ )?${p} (?:\\S+ )?(\[0-9.eE+-\]+)f?\$" $sp]
        set c 0.0
        foreach {- v} $caps { set c [expr {$c + $v}] }
        if {!($c > 0)} { lappend bad "no parasitic capacitance on $p" }
    }
    if {[llength $bad]} { error [join $bad "; "] }
    return 1
}

set ::env(PDK) ihp-sg13g2
set cells [::t::cells]

# ---------------------------------------------------------------- every cell
foreach cell $cells {
    set info [hap::cell_info $cell]
    set V $::t::build/views/$cell
    set family [dict get $info family]
    set drive [dict get $info drive]

    ::t::check "views $cell: make views-$cell writes mag, gds, lef, cdl, pex.spice" {
        ::t::cell_views $cell
        foreach ext {mag gds lef cdl pex.spice} {
            if {![file exists $V/$cell.$ext] || ![file size $V/$cell.$ext]} { error "missing $cell.$ext" }
        }
        expr 1
    }

    ::t::check "views $cell: Magic's own DRC reports zero errors" {
        ::views::magic_drc [::t::slurp $V/$cell.magic_drc.txt]
    }

    ::t::check "views $cell: width is a whole number of sites, cell is one row high" {
        ::views::size [::t::slurp $V/$cell.lef]
    }

    # The CDL says how many devices of which kit model the cell has.
    ::t::check "views $cell: extraction is a .subckt with the catalogue's ports, the CDL's kit devices, parasitic caps" {
        ::views::extraction $cell [::t::slurp $V/$cell.pex.spice] \
            [::t::slurp $::t::root/cells/$cell/$cell.cdl] [concat [dict get $info pins] VDD VSS]
    }

    ::t::check "views $cell: two runs give identical .mag and GDS bytes (and LEF, extraction)" {
        foreach run {det1 det2} {
            set r [::t::magic_eval $::t::build/$run/$cell ihp-sg13g2 \
                       "hap::cell $family -drive $drive; hap::views $cell"]
            if {[lindex $r 0] ne "RESULT"} { error "$run: $r" }
        }
        foreach ext {mag gds lef pex.spice} {
            set a [file join $::t::build det1 $cell $cell.$ext]
            set b [file join $::t::build det2 $cell $cell.$ext]
            if {[catch {exec cmp $a $b}]} { error "$ext differs between runs" }
        }
        expr 1
    }

    # hap::cell prints nothing of its own (Magic's "Root cell box" report on
    # every box the drawing set, the generator's chatter)
    ::t::check "views $cell: hap::cell $family -drive $drive is quiet in batch Magic" {
        set r [::t::magic_eval $::t::build/quiet/$cell ihp-sg13g2 "hap::cell $family -drive $drive"]
        if {$r ne [list RESULT $cell]} { error "got $r" }
        if {[string match "*Root cell box*" $::t::magic_out]} { error "Magic printed its box report" }
        set chatter [::t::magic_chatter]
        if {$chatter ne ""} { error "printed: [string range $chatter 0 300]" }
        expr 1
    }

    # The output does not depend on what ran before in the session (hap::views
    # leaves a mask hint on the cell in memory).
    ::t::check "views $cell: hap::cell after hap::views in one session writes the same .mag as a fresh session" {
        set dir $::t::build/again/$cell
        set r [::t::magic_eval $dir ihp-sg13g2 [join [list \
            "hap::cell $family -drive $drive" "hap::views $cell" \
            "file copy $cell.mag first.mag" "hap::cell $family -drive $drive"] "; "]]
        if {$r ne [list RESULT $cell]} { error "got $r" }
        if {[catch {exec cmp $dir/first.mag $dir/$cell.mag} msg]} { error "second hap::cell differs from the first: $msg" }
        if {[catch {exec cmp $::t::build/det1/$cell/$cell.mag $dir/$cell.mag} msg]} {
            error "differs from a fresh session's: $msg"
        }
        expr 1
    }
}

# ---------------------------------------------------------------- once, not per cell
if {[::t::once]} {
    # ---------------------------------------------------------------- the gates on synthetic input
    # Magic's DRC count: one error (just past 0) fails, 0 passes, no count fails
    ::t::check views_gate_magic_drc_zero { ::views::magic_drc "magic drc errors: 0" }
    ::t::must_fail views_gate_magic_drc_one { ::views::magic_drc "magic drc errors: 1" } "magic DRC: 1 error*"
    ::t::must_fail views_gate_magic_drc_no_count { ::views::magic_drc "magic drc: done" } "no count*"
    # SIZE: width off whole sites by just more / less than the tolerance, each
    # side; height likewise; under one site; no SIZE
    proc ::views::lef {w h} { return "MACRO x\n  SIZE $w BY $h ;\nEND x" }
    set s $::views::site; set h $::views::height; set tol $::views::size_tol
    foreach {name w hh ok pat} [list \
        views_gate_size_on_site          [expr {10 * $s}]                       $h 1 {} \
        views_gate_width_past_above      [expr {(10 + 1.1 * $tol) * $s}]        $h 0 "width*" \
        views_gate_width_past_below      [expr {(10 - 1.1 * $tol) * $s}]        $h 0 "width*" \
        views_gate_width_inside_above    [expr {(10 + 0.9 * $tol) * $s}]        $h 1 {} \
        views_gate_width_inside_below    [expr {(10 - 0.9 * $tol) * $s}]        $h 1 {} \
        views_gate_width_half_site       [expr {0.5 * $s}]                      $h 0 "width*" \
        views_gate_width_zero            0.0                                    $h 0 "width*" \
        views_gate_height_past_above     [expr {10 * $s}] [expr {$h + 1.1 * $tol}] 0 "height*" \
        views_gate_height_past_below     [expr {10 * $s}] [expr {$h - 1.1 * $tol}] 0 "height*" \
        views_gate_height_inside_above   [expr {10 * $s}] [expr {$h + 0.9 * $tol}] 1 {} \
        views_gate_height_inside_below   [expr {10 * $s}] [expr {$h - 0.9 * $tol}] 1 {} \
        views_gate_height_two_rows       [expr {10 * $s}] [expr {2 * $h}]       0 "height*" \
    ] {
        set lef [::views::lef [format %.10f $w] [format %.10f $hh]]
        if {$ok} {
            ::t::check $name [list ::views::size $lef]
        } else {
            ::t::must_fail $name [list ::views::size $lef] $pat
        }
    }
    ::t::must_fail views_gate_size_missing { ::views::size "MACRO x\nEND x" } "no SIZE"
    # the extraction: one model's count one over or one under the CDL's while the
    # other's agrees, a device that is not a kit device, a port without a
    # capacitance (or with 0) while the others have one, a port missing from .subckt
    set cdl "MN1 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u\nMN2 Z B VSS VSS sg13_lv_nmos w=1u l=0.13u\nMP1 Z A VDD VDD sg13_lv_pmos w=1u l=0.13u"
    proc ::views::sp {devs caps {ports "Z A B VDD VSS"}} {
        set t ".subckt hap_t $ports\n"
        set i 0
        foreach d $devs { append t "X[incr i] Z A VSS VSS $d as=1p ps=1u ad=1p pd=1u w=1u l=0.13u\n" }
        set i 0
        foreach {p v} $caps { append t "C[incr i] $p VSS ${v}f\n" }
        return "$t.ends"
    }
    set ports {Z A B VDD VSS}
    set caps {Z 0.1 A 0.1 B 0.1 VDD 0.1}
    # (VSS's own capacitance: a card C VDD VSS counts for both)
    set good [::views::sp {sg13_lv_nmos sg13_lv_nmos sg13_lv_pmos} $caps]
    ::t::check views_gate_extraction_agrees [list ::views::extraction hap_t $good $cdl $ports]
    foreach {name devs caps2 pat} [list \
        views_gate_extraction_nmos_one_over  {sg13_lv_nmos sg13_lv_nmos sg13_lv_nmos sg13_lv_pmos} $caps "sg13_lv_nmos: 3 extracted, the CDL has 2" \
        views_gate_extraction_nmos_one_under {sg13_lv_nmos sg13_lv_pmos}                          $caps "sg13_lv_nmos: 1 extracted, the CDL has 2" \
        views_gate_extraction_pmos_one_over  {sg13_lv_nmos sg13_lv_nmos sg13_lv_pmos sg13_lv_pmos} $caps "sg13_lv_pmos: 2 extracted, the CDL has 1" \
        views_gate_extraction_pmos_one_under {sg13_lv_nmos sg13_lv_nmos}                          $caps "sg13_lv_pmos: 0 extracted, the CDL has 1" \
        views_gate_extraction_not_kit_device {sg13_lv_nmos sg13_lv_nmos nfet}                     $caps "not a kit device*" \
        views_gate_extraction_port_no_cap    {sg13_lv_nmos sg13_lv_nmos sg13_lv_pmos} {Z 0.1 A 0.1 VDD 0.1}       "no parasitic capacitance on B" \
        views_gate_extraction_port_zero_cap  {sg13_lv_nmos sg13_lv_nmos sg13_lv_pmos} {Z 0.1 A 0.1 B 0 VDD 0.1}  "no parasitic capacitance on B" \
    ] {
        ::t::must_fail $name [list ::views::extraction hap_t [::views::sp $devs $caps2] $cdl $ports] $pat
    }
    ::t::must_fail views_gate_extraction_ports_out_of_order \
        [list ::views::extraction hap_t [::views::sp {sg13_lv_nmos sg13_lv_nmos sg13_lv_pmos} $caps "Z B A VDD VSS"] $cdl $ports] \
        "subckt line*"

    # ---------------------------------------------------------------- bad input
    ::t::check "views: an unknown cell family is a clear error" {
        lassign [::t::magic_eval $::t::build/bad ihp-sg13g2 {hap::cell c9 -drive 1}] kind msg
        expr {$kind eq "ERROR" && [string match "*unknown cell family 'c9'*offered: c2*" $msg]}
    }

    ::t::check "views: a drive not offered is a clear error" {
        lassign [::t::magic_eval $::t::build/bad ihp-sg13g2 {hap::cell c2 -drive 3}] kind msg
        expr {$kind eq "ERROR" && [string match "*no drive '3'*offered: 1*" $msg]}
    }

    ::t::check "views: a bad option is a clear error" {
        lassign [::t::magic_eval $::t::build/bad ihp-sg13g2 {hap::cell c2 -strength 1}] kind msg
        expr {$kind eq "ERROR" && [string match "*unknown option '-strength'*" $msg]}
    }

    ::t::check "views: a PDK other than ihp-sg13g2 is reported as nokit" {
        lassign [::t::magic_eval $::t::build/bad nokit {hap::cell c2 -drive 1}] kind msg
        if {$kind ne "ERROR" || ![string match "nokit:*PDK=ihp-sg13g2*" $msg]} { error "got $kind: $msg" }
        expr 1
    }

    ::t::check "views: a PDK_ROOT without the kit says the kit is not there" {
        set empty $::t::build/bad_root/pdk
        file delete -force $empty; file mkdir $empty
        lassign [::t::magic_eval $::t::build/bad ihp-sg13g2 {hap::cell c2 -drive 1} $empty] kind msg
        if {$kind ne "ERROR" || ![string match "nokit: no ihp-sg13g2 kit under PDK_ROOT=$empty*" $msg]} {
            error "got $kind: $msg"
        }
        expr 1
    }

    ::t::check "views: hap::views without a drawn cell is a clear error" {
        lassign [::t::magic_eval $::t::build/bad_empty ihp-sg13g2 {hap::views hap_c2_1}] kind msg
        expr {$kind eq "ERROR" && [string match "*no hap_c2_1.mag*" $msg]}
    }

    # make: an unknown cell is an error naming the catalogue, not make's "No rule"
    foreach args {{CELL=hap_c2_3 views} {views-hap_c2_3} {CELL=hap_zz_1 lvs}} {
        ::t::check "views: make [join $args] is an error naming the catalogue" [list apply {{args} {
            set rc [catch {exec make -C $::t::root {*}$args 2>@1} out]
            expr {$rc && [string match "*unknown cell 'hap_*' (the catalogue: [join [hap::cell_list] {, }])*" $out]
                  && ![string match "*No rule to make target*" $out] ? 1 : [error "rc=$rc: $out"]}
        }} $args]
    }

    # hapcel.magicrc seeds Magic's random numbers; a seed that fails ends Magic
    # with a clear error.  The fault: a kit copy under build/ whose magicrc
    # loads the real kit's, then makes `random` fail.
    ::t::check "views: a failed random seed in hapcel.magicrc ends Magic with a clear error" {
        set fake $::t::build/fake_kit_random/pdk
        set rc_dir $fake/ihp-sg13g2/libs.tech/magic
        file delete -force $fake; file mkdir $rc_dir
        set f [open $rc_dir/ihp-sg13g2.magicrc w]
        puts $f "# DELIBERATE TEST BUG: the real kit's magicrc, then a `random` that fails"
        puts $f "source [list $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]"
        puts $f {rename random {}; proc random {args} { error "test bug: random refused" }}
        close $f
        lassign [::t::magic_eval $::t::build/bad_seed ihp-sg13g2 {hap::cells} $fake] kind msg
        expr {$::t::magic_rc == 1 && $kind eq "NONE"
              && [string match "*hapcel.magicrc: `random seed 20261216` failed (test bug: random refused)*" $::t::magic_out]
              ? 1 : [error "exit $::t::magic_rc, $kind: [string range $::t::magic_out end-600 end]"]}
    }

    # ---------------------------------------------------------------- exit status
    ::t::check "views: the batch driver exits 1 on an error, 0 when the command passes" {
        ::t::magic_eval $::t::build/bad ihp-sg13g2 {hap::cell c9 -drive 1}
        if {$::t::magic_rc != 1} { error "failed command: exit status $::t::magic_rc" }
        ::t::magic_eval $::t::build/status_ok ihp-sg13g2 {hap::cells}
        if {$::t::magic_rc != 0} { error "passing command: exit status $::t::magic_rc" }
        expr 1
    }

    ::t::check "views: hap::batch ends a failing job with status 1 and the error" {
        lassign [::t::magic_job $::t::build/job_bad {hap::batch {hap::cell c9 -drive 1}}] rc out
        if {$rc != 1} { error "exit status $rc" }
        if {![regexp -line {^hap: hap::cell: unknown cell family 'c9'} $out]} { error "no error message: $out" }
        expr 1
    }

    ::t::check "views: hap::batch ends a passing job with status 0" {
        lassign [::t::magic_job $::t::build/job_ok {hap::batch {hap::cell c2 -drive 1; hap::views hap_c2_1}}] rc out
        if {$rc != 0} { error "exit status $rc: [string range $out end-500 end]" }
        foreach ext {mag gds lef pex.spice} {
            if {![file size $::t::build/job_ok/hap_c2_1.$ext]} { error "no hap_c2_1.$ext" }
        }
        expr 1
    }

    # ---------------------------------------------------------------- the catalogue
    ::t::check "views: no command is left planned: hap::study is built" {
        if {[dict size $::hap::planned]} { error "planned: [dict keys $::hap::planned]" }
        expr 1
    }
    # hap::wrapper and hap::study in Magic: bad input named as the tclsh tools name it
    foreach {cmd what cases} {
        wrapper "a bad kind, size, corner or option" {
            Q                 "hap::wrapper: unknown wrapper 'Q' (offered: A, B, C, K1, K2)"
            {A -ctl 5}        "hap::wrapper: -ctl '5' is not offered (offered: 2, 4, 8)"
            {A -corner fast}  "hap::wrapper: -corner 'fast' is not offered (offered: typ, slow)"
            {A -drive 2}      "hap::wrapper: unknown option '-drive' (expected -ctl, -data, -corner, -out, -force, -csv)"
        }
        study "a bad size, corner, kind or option" {
            {-ctl {2 5}}           "hap::study: -ctl '5' is not offered (offered: 2, 4, 8)"
            {-data 32}             "hap::study: -data '32' is not offered (offered: 16, 64)"
            {-corners {typ fast}}  "hap::study: -corners 'fast' is not offered (offered: typ, slow)"
            {-kinds {A Z}}         "hap::study: -kinds 'Z' is not offered (offered: A, B, C, K1, K2)"
            {-size 4}              "hap::study: unknown option '-size' (expected -ctl, -data, -corners, -kinds, -jobs, -force, -out)"
            {-ctl}                 "hap::study: option '-ctl' needs a value"
        }
    } {
        ::t::check "views: hap::$cmd in Magic refuses $what, naming what is offered" [list apply {{cmd cases} {
            foreach {args want} $cases {
                lassign [::t::magic_eval $::t::build/${cmd}_bad ihp-sg13g2 "hap::$cmd $args"] kind got
                if {$kind ne "ERROR" || $got ne $want} { error "hap::$cmd $args: $kind $got" }
            }
            expr 1
        }} $cmd $cases]
        ::t::check "views: hap::$cmd with another kit is nokit" [list apply {{cmd} {
            lassign [::t::magic_eval $::t::build/${cmd}_nokit nokit "hap::$cmd [expr {$cmd eq "wrapper" ? "A" : "-ctl 4"}]"] kind got
            if {$kind ne "ERROR" || ![string match "nokit:*" $got]} { error "$kind $got" }
            expr 1
        }} $cmd]
    }

    ::t::check "views: hap::cells lists every family with its drives, pins and kit neighbours" {
        lassign [::t::magic_eval $::t::build/cells ihp-sg13g2 {hap::cells}] kind table
        if {$kind ne "RESULT"} { error "$kind $table" }
        foreach family [hap::families] {
            set line [lsearch -inline -regexp [split $table \n] "^$family\\s"]
            if {$line eq ""} { error "no line for $family" }
            regexp {^\S+\s+(\S+)\s+(\S+)} $line -> dfield pfield
            set drives [hap::fam $family drives]
            if {$dfield ne [join $drives ,]} { error "$family drives: $line" }
            foreach pin [concat [hap::fam $family inputs] [hap::fam $family output]] {
                if {![regexp "\\m$pin\\M" $pfield]} { error "$family pin $pin: $line" }
            }
            foreach dr $drives {
                set kit [dict get [hap::fam $family kit] $dr name]
                if {[string first $kit $line] < 0} { error "$family drive $dr kit neighbour '$kit': $line" }
            }
        }
        expr 1
    }
}
