# Steps 8-10 (Liberty half): one Liberty per corner holding every cell of the
# catalogue (libs.ref/hapcel/lib/, char/char.tcl), checked for every cell at
# every corner against an independent re-simulation (bench/bench.tcl),
# named as made from the current extractions by the current characterizer
# (their sha256 in the file), sealed (the sha256 of its values, written by
# the characterizer as it closes the file: a figure changed at any point of
# any corner's file since then is caught), and the typ corner made again:
# every figure within 1% / 0.5 ps of the committed file (slow and fast are
# not made again: the three corners' characterization is ~66 CPU-minutes,
# over the CI budget; UNMET.md); the
# Verilog models (char/specify.tcl) carry the typ Liberty's delays, are
# current, compile, and Icarus applies their delays.
#
# Cells: the stage's (tests/run.tcl; every cell of the catalogue for this file
# run alone), after `make views-<cell>`.  What names no cell (the gates on
# synthetic numbers, the merged views, the damaged copies of hap_c2_1) runs
# once; Yosys and OpenSTA on each corner's file are in 71_liberty_gates.
# Parallel runs (bench and characterizer): make's -j, else the free cores,
# never more than nproc; each ngspice single-threaded in its own folder.
source [file join $::t::root char liberty_compare.tcl]
source [file join $::t::root char specify.tcl]
source [file join $::t::root char decks.tcl]           ;# char::dir
source [file join $::t::root char liberty_write.tcl]   ;# char::code_sha
source [file join $::t::root bench bench.tcl]

namespace eval ::t70 {
    variable work [file join $::t::build char tests]
    variable corners [dict keys [dict get $::hapspec corners]]
    variable libs {}
    foreach c $corners {
        dict set libs $c [file join $::t::root libs.ref hapcel lib [dict get $::hapspec corners $c lib]]
    }
    variable jobs [hapsim::jobs]
    # cell -> extraction, for every cell the tests cover
    variable cells {}
    foreach cell [::t::cells] {
        dict set cells $cell [file join $::t::build views $cell $cell.pex.spice]
    }
    # the central cell: the damaged copies are made of its figures
    variable dcell hap_c2_1
    variable timing {}
    variable once [::t::once]
}
puts "     cells: [join [dict keys $::t70::cells] {, }]; corners: $::t70::corners; $::t70::jobs ngspice at a time"
# part NAME SCRIPT: time a part of this file, printed at the end
proc ::t70::part {name script} {
    variable timing
    set t0 [clock milliseconds]
    set rc [catch {uplevel 1 $script} res opts]
    dict incr timing $name [expr {[clock milliseconds] - $t0}]
    return -options $opts $res
}

# ---- the gates themselves, on synthetic numbers ------------------------------
if {$::t70::once} {
# bench::within at each of the bench's tolerances, relative and absolute,
# both sides, just inside and just past; and against a band {lo hi}
foreach {kind rel abs} [concat {*}[lmap k {timing power cap leak area} {
        list $k {*}[dict get $bench::tol $k]}]] {
    set cases {}
    # relative: a reference where the relative limit rules
    set ref [expr {$abs > 0 ? 100.0 * $abs / $rel : 1.0}]
    foreach s {1 -1} {
        lappend cases [expr {$ref * (1 + $s * 0.99 * $rel)}] $ref pass "relative [expr {$rel * 100}]%"
        lappend cases [expr {$ref * (1 + $s * 1.01 * $rel)}] $ref fail "relative [expr {$rel * 100}]%"
    }
    # absolute: a reference where the absolute floor rules
    if {$abs > 0} {
        set ref [expr {0.5 * $abs / $rel}]
        foreach s {1 -1} {
            lappend cases [expr {$ref + $s * 0.99 * $abs}] $ref pass "absolute $abs"
            lappend cases [expr {$ref + $s * 1.01 * $abs}] $ref fail "absolute $abs"
        }
    }
    foreach {meas ref want what} $cases {
        set script [list bench::within synthetic $meas $ref $rel $abs]
        set name [format "liberty: bench gate %s (%s) %s %.6g against %.6g" $kind $what $want $meas $ref]
        if {$want eq "pass"} { ::t::check $name $script } else { ::t::must_fail $name $script "synthetic: bench*" }
    }
}
foreach {band ref want} {
    {0.9 1.1} 1.0 pass  {0.9 1.1} 1.1578 pass  {0.9 1.1} 1.1580 fail
    {1.1 0.9} 0.8572 pass  {1.1 0.9} 0.8571 fail
} {
    set script [list bench::within synthetic $band $ref 0.05 0.0]
    set name "liberty: bench gate against a band $band (5%) $want $ref"
    if {$want eq "pass"} { ::t::check $name $script } else { ::t::must_fail $name $script "synthetic: bench*" }
}
# bench::band: an edge's figure over its starts is {least greatest}, on
# unequal figures in both orders (a band with its ends swapped would pass
# nothing inside it: bench::within reads it as min..max)
foreach {vals want} {{driven 2.0 walked 3.0} {2.0 3.0}  {driven 3.0 walked 2.0} {2.0 3.0}
                     {driven 5.0 idle 1.0 walked 3.0} {1.0 5.0}} {
    set e [dict create pts [dict create mid [dict map {v x} $vals {dict create e $x}]]]
    ::t::check "liberty: bench band of [dict values $vals] is $want" \
        [list expr "\[bench::band [list $e] mid e\] eq {$want}"]
}
# char::cap_ends: the least and greatest charge / VDD over every slot, slew
# and load, on unequal figures in both orders (its ends name where they are)
foreach {caps want} {
    {{1.0 2.0} {3.0 4.0}}  {lo {1.0 0 0} hi {4.0 1 1}}
    {{4.0 3.0} {2.0 1.0}}  {lo {1.0 1 1} hi {4.0 0 0}}
    {{2.0 5.0} {0.5 3.0}}  {lo {0.5 1 0} hi {5.0 0 1}}
} {
    set t [dict create slot [dict create pin A in rise from {A 0 B 0 Z 0}] idle 0 cap $caps]
    ::t::check "liberty: char's capacitance range ends of [list $caps] are $want" [list apply {{t want} {
        set e [char::cap_ends [list $t] A rise]
        set got [dict create]
        foreach k {lo hi} { dict set got $k [list [dict get $e $k value] [dict get $e $k slew] [dict get $e $k load]] }
        expr {$got eq $want ? 1 : [error "got $got"]}
    }} $t $want]
}
# bench::cap_ends reads the comment back; a cell without one, or a comment
# that does not read, is an error (not a range left unchecked)
set t70_ends {  cell (hap_x) {
    pin (A) {
      rise_capacitance_range (0.001, 0.002);
      /* rise_capacitance_range ends: low 0.001 from !A&B&!Z, idle start, slew 0 load 0; high 0.002 from !A&!B&!Z, measured start, slew 6 load 3 */
    }
  }}
::t::check "liberty: bench reads the capacitance range ends' comment" {
    set e [bench::cap_ends $t70_ends hap_x]
    expr {[dict get $e A rise lo from] eq {A 0 B 1 Z 0} && [dict get $e A rise hi start] eq "measured"
          && [dict get $e A rise hi slew] == 6 && [dict get $e A rise hi load] == 3 && [dict get $e A rise lo value] == 0.001}
}
foreach {name text pattern} [list \
    "no comment"        [string map [list "/* rise_capacitance_range ends" "/* nothing here"] $t70_ends] "*no capacitance range ends named*" \
    "a garbled comment" [string map [list "idle start" "idle"] $t70_ends] "*does not read*" \
    "no such cell"      [string map [list hap_x hap_y] $t70_ends] "*hap_x: no cell group*" \
] {
    ::t::must_fail "liberty: bench refuses a Liberty with $name at a range's ends" [list bench::cap_ends $text hap_x] $pattern
}
# bench::when_state: a Liberty `when` or OpenSTA's form of it, an AND of pins
foreach {w want} {
    "!A&B" {A 0 B 1}  "((!B*!C)*!D)*S" {B 0 C 0 D 0 S 1}  "" {}
    "A|B" error  "A+B" error  "A^B" error  "!(A&B)" error
} {
    if {$want eq "error"} {
        ::t::must_fail "liberty: when \"$w\" is not read as an AND of pins" [list bench::when_state $w] "when*not a conjunction*"
    } else {
        ::t::check "liberty: when \"$w\" reads as $want" [list expr "\[bench::when_state {$w}\] eq {$want}"]
    }
}
# bench::in_range: pin capacitance inside the stated range, widened 5%
set t70_m [dict get $bench::tol range]
foreach {v want} {0.00951 pass 0.00949 fail 0.02099 pass 0.02101 fail} {
    set script [list bench::in_range synthetic $v 0.01 0.02 $t70_m]
    if {$want eq "pass"} {
        ::t::check "liberty: capacitance range gate passes $v in 0.01..0.02 +-5%" $script
    } else {
        ::t::must_fail "liberty: capacitance range gate fails $v in 0.01..0.02 +-5%" $script "synthetic: bench*"
    }
}
# bench::same_order: rise/fall order must agree where the bench parts them by >10%
foreach {br bf lr lf want} {
    1.0 0.906 0.8 1.0 pass   1.0 0.904 0.8 1.0 fail   1.0 0.904 1.0 0.8 pass
    0.906 1.0 1.0 0.8 pass   0.904 1.0 1.0 0.8 fail   0.904 1.0 0.8 1.0 pass
} {
    set script [list bench::same_order synthetic $br $bf $lr $lf [dict get $bench::tol order]]
    if {$want eq "pass"} {
        ::t::check "liberty: rise/fall order gate passes bench $br/$bf, Liberty $lr/$lf" $script
    } else {
        ::t::must_fail "liberty: rise/fall order gate fails bench $br/$bf, Liberty $lr/$lf" $script "synthetic: bench*"
    }
}
# bench::at_most: the transition at max_capacitance within max_transition +5%
foreach {v want} {2.6327 pass 2.6329 fail 1.0 pass} {
    set script [list bench::at_most synthetic $v 2.5074 [dict get $bench::tol maxtr]]
    if {$want eq "pass"} {
        ::t::check "liberty: max_capacitance gate passes a transition of $v ns against 2.5074 +5%" $script
    } else {
        ::t::must_fail "liberty: max_capacitance gate fails a transition of $v ns against 2.5074 +5%" $script "synthetic: bench*"
    }
}
# bench::grows: delay and transition rows must not fall with load
foreach {rows want} {{{0.1 0.2 0.2 0.3}} pass {{0.1 0.2 0.19999 0.3}} fail {{0.1 0.2} {0.3 0.2}} fail} {
    set script [list bench::grows synthetic $rows]
    if {$want eq "pass"} {
        ::t::check "liberty: table rows grow with load: $rows passes" $script
    } else {
        ::t::must_fail "liberty: table rows grow with load: $rows fails" $script "synthetic: row*"
    }
}
# lib::near: regeneration within 1%, or 0.5 ps for times
set t70_time "library(x)/cell(c)/pin(Z)/timing(A)/cell_rise(T)/values"
set t70_cap "library(x)/cell(c)/pin(A)/capacitance"
foreach {path a b want kind} [list \
    $t70_time 1.0099 1.0 pass "relative 1%"  $t70_time 1.0101 1.0 fail "relative 1%" \
    $t70_time 0.9901 1.0 pass "relative 1%"  $t70_time 0.9899 1.0 fail "relative 1%" \
    $t70_time 0.02049 0.02 pass "absolute 0.5 ps"  $t70_time 0.02051 0.02 fail "absolute 0.5 ps" \
    $t70_time 0.01951 0.02 pass "absolute 0.5 ps"  $t70_time 0.01949 0.02 fail "absolute 0.5 ps" \
    $t70_cap 0.0040399 0.004 pass "relative 1%, not a time"  $t70_cap 0.0040401 0.004 fail "relative 1%, not a time" \
    $t70_cap 0.0039601 0.004 pass "relative 1%, not a time"  $t70_cap 0.0039599 0.004 fail "relative 1%, not a time" \
    $t70_cap 0.0004 0.0 fail "no 0.5 floor off times"] {
    set script [list lib::near $path $a $b]
    if {$want eq "pass"} {
        ::t::check "liberty: regeneration gate ($kind) passes $a against $b" $script
    } else {
        ::t::must_fail "liberty: regeneration gate ($kind) fails $a against $b" $script "library(x)*"
    }
}
::t::check "liberty: regeneration compare lists a missing figure and a changed word" {
    set ref [dict create a/x 1.0 a/sense positive_unate a/y {{1 2}}]
    set d [lib::compare_flat [dict create a/x 1.0 a/sense negative_unate] $ref]
    expr {[llength $d] == 2 && [string match "a/y: missing" [lindex $d 0]]
          && [string match "a/sense:*" [lindex $d 1]]}
}
# char::plan: a phase pin's arcs as they come in use.  Each state from which
# the energy cycle moves a phase pin (hap::phase_pins: hap_arrdet4_1's S) must
# be characterized right after the arrivals: every other input's edge into
# that state since the pin's own last edge (the OAI's stack node holds what
# the arrivals leave it: 2.7 against 1.9 fJ otherwise).
proc ::t70::phase_after_arrivals {family pin slots} {
    set ins [hap::fam $family inputs]
    set o [hap::fam $family output]
    set others [lsearch -all -inline -not -exact $ins $pin]
    set uses {}
    foreach last $ins {
        set order [hap::cycle_order $family $last]
        if {$pin ni $order} continue
        set st {}
        foreach p $ins { dict set st $p 0 }
        dict set st $o [hap::settle $family $st 0]
        foreach p [concat $order $order] {
            if {$p eq $pin} { dict set uses $st 1 }
            set st [dict get [hap::step $family $st $p] to]
        }
    }
    set n 0
    set k 0
    foreach s $slots {
        if {[dict get $s kind] eq "target" && [dict get $s pin] eq $pin && [dict exists $uses [dict get $s from]]} {
            set seen {}
            for {set j [expr {$k - 1}]} {$j >= 0 && [dict get [lindex $slots $j] pin] ne $pin} {incr j -1} {
                set e [lindex $slots $j]
                if {[dict get $e in] eq [hap::edge_of 0 [dict get $s from [dict get $e pin]]]} { dict set seen [dict get $e pin] 1 }
            }
            foreach p $others {
                if {![dict exists $seen $p]} { error "$family $pin [dict get $s in] (slot $k): $p did not arrive since $pin's last edge" }
            }
            incr n
        }
        incr k
    }
    if {$n != [dict size $uses]} { error "$family $pin: $n of the cycle's [dict size $uses] phase arcs characterized after the arrivals" }
    return 1
}
foreach family [hap::families] {
    foreach pin [hap::phase_pins $family] {
        set slots [char::plan $family $pin]
        ::t::check "liberty: char takes $family's phase pin $pin after the arrivals, as in use" \
            [list ::t70::phase_after_arrivals $family $pin $slots]
        # damaged: the arrivals before the first phase arc taken out
        set first [lsearch -exact [lmap s $slots {expr {[dict get $s kind] eq "target" ? [dict get $s pin] : ""}}] $pin]
        set cut [lreplace $slots 2 [expr {$first - 1}]]
        ::t::must_fail "liberty: a plan with $family's $pin arc right after its own edge is caught" \
            [list ::t70::phase_after_arrivals $family $pin $cut] "$family $pin * did not arrive since*"
    }
}
::t::check "liberty: hap_arrdet4_1's S is a phase pin, no other pin of the catalogue is" {
    set all {}
    foreach f [hap::families] { foreach p [hap::phase_pins $f] { lappend all $f/$p } }
    expr {$all eq "arrdet4/S"}
}
# (specify::near and specify::check on synthetic input: tests/71_liberty_gates)

}

# bench/bench.tcl on the command line: bad input is refused before anything
# is simulated (exit 2), naming what is wrong
if {$::t70::once} {
    foreach {args pattern} [list \
        {-cells hap_c9_1}  "*unknown cell 'hap_c9_1'*" \
        {-corner ss}       "*unknown corner 'ss'*" \
        [list -cells hap_c2_1 -views [file join $::t::build no_such_views]] "*hap_c2_1: no extraction*" \
        [list -lib [file join $::t::build no_such.lib]] "*no Liberty*" \
        {-corner}          "*options come in pairs*" \
        {-jobz 2}          "*unknown option -jobz*" \
    ] {
        ::t::check "liberty: bench.tcl [join $args] is refused with status 2" [list apply {{args pattern} {
            set rc [catch {exec tclsh [file join $::t::root bench bench.tcl] {*}$args 2>@1} out opts]
            set code [expr {$rc ? [lindex [dict get $opts -errorcode] end] : 0}]
            expr {$code == 2 && [string match $pattern $out] ? 1 : [error "status $code: $out"]}
        }} $args $pattern]
    }
}

# bench::run_logs runs a deck once: a folder with the same deck, bench.inc
# and edge.sp as one run before gets that run's log (and TAG.same naming its
# folder, no run of its own); one value changed in bench.inc runs again; a
# folder made again (as maxcap and range_ends do) gets its own run's log back
if {$::t70::once} {
    ::t::check "liberty: bench runs a deck once (the same deck and bench.inc share a run, one value changed runs again, a folder made again gets its log back)" {
        set d [file join $::t70::work run_once]
        file delete -force $d
        proc ::t70::once_run {d k r} {
            file mkdir [file join $d $k]
            foreach {f text} [list bench.inc "R1 n 0 $r" edge.sp "* the same in every folder"] {
                set h [open [file join $d $k $f] w]; puts $h $text; close $h
            }
            return [list [file join $d $k] t "* bench run once\nV1 n 0 1\n.include bench.inc\n.dc V1 1 1.001 0.001\n.measure dc i1 find i(V1) at=1\n.end"]
        }
        set runs [lmap {k r} {a 1k b 1k c 2k} {::t70::once_run $d $k $r}]
        set logs [bench::run_logs $runs 2]
        set i [lmap k {a b c} {dict get [bench::measures [dict get $logs [file join $d $k]]] i1}]
        set h [open [file join $d b t.same]]; set from [string trim [read $h]]; close $h
        set ok [expr {abs([lindex $i 0] + 1e-3) < 1e-9 && [lindex $i 1] == [lindex $i 0] && abs([lindex $i 2] + 5e-4) < 1e-9
              && $from eq [file join $d a] && ![file exists [file join $d b t.log]]
              && [file exists [file join $d c t.log]] && ![file exists [file join $d c t.same]]}]
        # a made again: no run (no t.runtime), its log back
        file delete -force [file join $d a]
        set again [bench::run_logs [list [::t70::once_run $d a 1k]] 2]
        set h [open [file join $d a t.log]]; set log [read $h]; close $h
        expr {$ok && $log eq [dict get $logs [file join $d a]] && [dict get $again [file join $d a]] eq $log
              && ![file exists [file join $d a t.runtime]] ? 1 : [error "i1 $i, b's run from '$from', a made again: [glob -tails -directory [file join $d a] *]"]}
    }
}

# ---- the cells' extractions ----------------------------------------------------
dict for {cell nl} $::t70::cells {
    ::t::check "liberty: $cell extracted (make views-$cell)" {
        ::t70::part views { ::t::cell_views $cell }
        file exists $nl
    }
}

# ---- the committed files ---------------------------------------------------
foreach c $::t70::corners {
    ::t::check "liberty: $c Liberty is committed and holds [join [dict keys $::t70::cells] {, }], each made from its extraction" {
        set lib [dict get $::t70::libs $c]
        set f [open $lib]; set text [read $f]; close $f
        set cs [lmap it [lindex [lib::parse $lib] 0 3] {
            if {[lindex $it 0] ne "group" || [lindex $it 1] ne "cell"} continue; lindex $it 2 0 }]
        foreach cell [dict keys $::t70::cells] {
            if {$cell ni $cs} { error "no cell $cell in [file tail $lib]" }
            if {![regexp "/\\* $cell: \[^\n\]*Netlist: $cell\\.pex\\.spice sha256 \[0-9a-f\]{64},\\s+extracted" $text]} {
                error "$cell's netlist note (an extraction, with its sha256) is missing"
            }
        }
        expr {![string match *pre-layout* $text]}
    }
}
# Yosys and OpenSTA read every corner's file: tests/71_liberty_gates
# (::t71::yosys_reads, ::t71::sta_times, with their damaged copies).

# ---- step 9: the Verilog models ------------------------------------------------
if {$::t70::once} {
    ::t::check "liberty: the committed models and merged views are current (scripts/libviews.tcl -check 1)" {
        ::t::run tclsh scripts/libviews.tcl -check 1
        expr 1
    }
}
# specify_sim CELL VFILE: from all inputs low, walk (single input edges, 5 ns
# apart) into each arc's state and take the arc; the output must change
# exactly the specify delay after it (the typ Liberty's, to 1 ps)
proc ::t70::specify_sim {cell vfile} {
    variable work
    if {![file exists $vfile]} { error "no $vfile" }
    set info [hap::cell_info $cell]
    set f [dict get $info family]
    set o [dict get $info output]
    set ins [dict get $info inputs]
    set del [specify::delays [dict get $::t70::libs typ] $cell]
    set state {}
    foreach p $ins { dict set state $p 0 }
    dict set state $o [hap::settle $f $state 0]
    set t 5
    set steps {}
    set want {}
    foreach a [hap::arcs $f] {
        # breadth first to the arc's state
        set queue [list [list $state {}]]
        set seen [dict create $state 1]
        set path ""
        while {[llength $queue]} {
            lassign [lindex $queue 0] s p
            set queue [lrange $queue 1 end]
            if {$s eq [dict get $a from]} { set path $p; break }
            foreach q $ins {
                set to [dict get [hap::step $f $s $q] to]
                if {[dict exists $seen $to]} continue
                dict set seen $to 1
                lappend queue [list $to [concat $p [list $q]]]
            }
        }
        if {$state ne [dict get $a from] && $path eq ""} { error "$cell: no way to [dict get $a from]" }
        foreach q [concat $path [list [dict get $a pin]]] {
            set e [hap::step $f $state $q]
            set state [dict get $e to]
            incr t 5
            lappend steps [list $t $q [dict get $state $q]]
        }
        lassign [dict get $del [dict get $a pin]] r fl
        lappend want [list [expr {$t + ([dict get $a out] eq "rise" ? $r : $fl)}] [dict get $state $o] \
            "[dict get $a pin] [dict get $a in] ([hap::when [dict get $a others]])"]
    }
    set d [file join $work iverilog $cell]
    file mkdir $d
    set tb [file join $d tb_specify.v]
    set h [open $tb w]
    puts $h "`timescale 1ns/1ps\nmodule tb;"
    puts $h "  reg [join [lmap p $ins {string tolower $p}] {, }];\n  wire z;"
    puts $h "  $cell u0 (.$o\(z\), [join [lmap p $ins {string cat .$p ( [string tolower $p] )}] {, }]);"
    puts $h "  initial begin"
    puts $h "    #1 [join [lmap p $ins {string cat [string tolower $p] " = 0;"}] { }]"
    set now 1
    foreach s $steps {
        lassign $s at q v
        puts $h "    #[expr {$at - $now}] [string tolower $q] = $v;"
        set now $at
    }
    puts $h "    #5 \$finish;\n  end"
    puts $h "  always @(z) \$display(\"T %0.3f %b\", \$realtime, z);\nendmodule"
    close $h
    ::t::run iverilog -g2005 -gspecify -o [file join $d tb.vvp] $tb $vfile
    set out [::t::run vvp -n [file join $d tb.vvp]]
    set events [regexp -all -inline {T ([0-9.]+) ([01x])} $out]
    foreach w $want {
        lassign $w at v what
        set hit 0
        foreach {- et ev} $events {
            if {abs($et - $at) <= 0.0015 && $ev eq $v} { set hit 1 }
        }
        if {!$hit} { error "$cell: after $what, $o should be $v at [format %.3f $at] ns:\n$out" }
    }
    return 1
}

dict for {cell nl} $::t70::cells {
    set t70_v [file join $::t::root cells $cell $cell.v]
    ::t::check "liberty: $cell.v specify delays are the typ Liberty's first index point" {
        specify::check $t70_v [dict get $::t70::libs typ] $cell
    }
    ::t::check "liberty: iverilog compiles $cell.v (with specify paths)" {
        set d [file join $::t70::work iverilog $cell]
        file mkdir $d
        ::t::run iverilog -g2005 -gspecify -Wall -o [file join $d $cell.vvp] $t70_v
        file exists [file join $d $cell.vvp]
    }
    ::t::check "liberty: iverilog applies $cell's specify delay on every arc" {
        ::t70::specify_sim $cell $t70_v
    }
}
# the simulation shows a wrong delay: a copy of the central cell's model with
# one specify delay 10 ps off
if {$::t70::once && [dict exists $::t70::cells $::t70::dcell]} {
    ::t::must_fail "liberty: the specify simulation catches a $::t70::dcell model with a delay 10 ps off" {
        set cell $::t70::dcell
        set f [open [file join $::t::root cells $cell $cell.v]]; set text [read $f]; close $f
        set pin [lindex [dict get [hap::cell_info $cell] inputs] 0]
        if {![regexp "\\($pin => \\w+\\) = \\((\[0-9.\]+)," $text -> r]} { error "no ($pin => ...) in $cell.v" }
        set text [string map [list "= ($r," "= ([format %.3f [expr {$r + 0.010}]],"] $text]
        set d [file join $::t70::work damaged]
        file mkdir $d
        set v [file join $d $cell.v]
        set f [open $v w]; puts -nonewline $f $text; close $f
        ::t70::specify_sim $cell $v
    } "*$::t70::dcell: after * should be *"
}

# ---- the independent bench on the committed Libertys -------------------------
set t70_bench {}
::t::check "liberty: bench re-simulates [join [dict keys $::t70::cells] {, }] at every corner (table corners and centre, every stable state)" {
    set t0 [clock milliseconds]
    ::t70::part bench {
        set t70_bench [bench::measure $::t70::corners $::t70::cells [file join $::t70::work bench] $::t70::jobs]
    }
    puts "     bench: [dict size $::t70::cells] cells x [llength $::t70::corners] corners simulated in\
        [format %.0f [expr {([clock milliseconds] - $t0) / 1000.0}]] s, $::t70::jobs at a time"
    expr 1
}
foreach c $::t70::corners {
    ::t::check "liberty: $c Liberty agrees with the bench on [join [dict keys $::t70::cells] {, }] (timing 5%/2 ps, sense, when, power, caps, leakage, max_capacitance, area, units, axes)" {
        ::t70::part check {
            set rest [bench::check [dict get $::t70::libs $c] $c [dict get $t70_bench $c] [file join $::t70::work bench] $::t70::jobs]
        }
        if {[llength $rest]} { puts "     in the $c Liberty, benched in another stage: [join $rest {, }]" }
        expr 1
    }
}

# ---- damage: copies of the Liberty with one kind of figure wrong -------------
# labels PATH of each line of TEXT: the group path as lib::flatten names it
# (a group's args, or for `name ()` its related_pin and when, which may come
# after the figures, as `when` does in leakage_power)
proc ::t70::paths {lines} {
    set path {}
    set stack {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^\s*(\w+) \(([^)]*)\) \{\s*$} $line -> g args]} {
            if {$args eq ""} {
                set depth 0
                set rp ""; set w ""
                for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                    set l [lindex $lines $j]
                    if {[string match "*\{" [string trim $l]]} { incr depth }
                    if {[string trim $l] eq "\}"} { if {$depth == 0} break; incr depth -1 }
                    if {$depth == 0} {
                        regexp {^\s*related_pin : "([^"]*)";} $l -> rp
                        regexp {^\s*when : "([^"]*)";} $l -> w
                    }
                }
                set args [string trim "$rp $w"]
            }
            lappend stack "$g\($args\)"
        } elseif {[regexp {^\s*\}\s*$} $line]} {
            set stack [lrange $stack 0 end-1]
        }
        lappend path [join $stack /]
    }
    return $path
}
# scale TEXT PATTERN FACTOR ?AT?: multiply the numbers of every values row
# and numeric attribute whose group path (as lib::flatten names it, plus the
# attribute) matches PATTERN; with AT {row col} only that one value of each
# matching table.  Raises if nothing matched.
proc ::t70::scale {text pattern factor {at ""}} {
    set lines [split $text \n]
    set out {}
    set hits 0
    set rows {}
    foreach line $lines p [paths $lines] {
        if {[regexp {^(\s*)"([^"]*)"(.*)$} $line -> ind nums rest] && [string match $pattern $p/values]} {
            dict incr rows $p
            set r [dict get $rows $p]
            set xs [lmap x [split $nums ,] {string trim $x}]
            if {$at eq ""} {
                set xs [lmap x $xs {format %.6g [expr {$x * $factor}]}]
                incr hits
            } elseif {$r - 1 == [lindex $at 0]} {
                lset xs [lindex $at 1] [format %.6g [expr {[lindex $xs [lindex $at 1]] * $factor}]]
                incr hits
            }
            set line "$ind\"[join $xs {, }]\"$rest"
        } elseif {$at eq "" && [regexp {^(\s*)(\w+) : ([-0-9.eE+]+);$} $line -> ind name v] && [string match $pattern $p/$name]} {
            set line "$ind$name : [format %.6g [expr {$v * $factor}]];"
            incr hits
        } elseif {$at eq "" && [regexp {^(\s*)(\w+_range) \(([^)]*)\);$} $line -> ind name v] && [string match $pattern $p/$name]} {
            set v [join [lmap x [split $v ,] {format %.6g [expr {[string trim $x] * $factor}]}] ", "]
            set line "$ind$name ($v);"
            incr hits
        }
        lappend out $line
    }
    if {!$hits} { error "damage: nothing matches $pattern" }
    return [join $out \n]
}
proc ::t70::swap {text a b} {
    if {[string first $a $text] < 0 || [string first $b $text] < 0} { error "damage: no $a or $b" }
    return [string map [list $a $b $b $a] $text]
}
# damaged CORNER NAME SCRIPT ?FROM?: a copy of FROM's (default CORNER's)
# Liberty edited by SCRIPT (which gets the text in $text), checked by the
# bench as CORNER's, for the central cell; raises as the bench does
proc ::t70::damaged {corner name script {from ""}} {
    variable libs; variable work; variable dcell; variable jobs
    if {$from eq ""} { set from $corner }
    set f [open [dict get $libs $from]]; set text [read $f]; close $f
    set new [apply [list text $script ::t70] $text]
    if {$new eq $text} { error "damage $name changed nothing" }
    set d [file join $work damaged]
    file mkdir $d
    set out [file join $d ${corner}_$name.lib]
    set f [open $out w]; puts -nonewline $f $new; close $f
    # bench::check raises on a miss and returns the Liberty's cells it did
    # not bench (the others): the copy passed when it returns at all
    part damage {
        set rest [bench::check $out $corner [dict create $dcell [dict get $::t70_bench $corner $dcell]] [file join $work bench] $jobs]
    }
    return [expr {$dcell ni $rest}]
}

if {$::t70::once && [dict exists $::t70::cells $::t70::dcell]} {
::t::check "liberty: an unedited copy of the typ Liberty passes the bench (the damage harness itself)" {
    ::t70::damaged typ copy {string map {"comment : \"Hapcel" "comment : \"hapcel"} $text}
}
set t70_c "*cell($::t70::dcell)"
set t70_z "$t70_c/pin(Z)"
set t70_far [list [expr {[llength [bench::slews]] - 1}] [expr {[llength [bench::slews]] - 1}]]
foreach {c name pattern script} [list \
    typ  delay_halved  "*typ c00 hap_c2_1 A->Z when B cell_rise*" \
         "scale \$text [list "$t70_z/timing(A B)/cell_rise(*)/values"] 0.5" \
    slow delay_halved  "*slow mid hap_c2_1 B->Z cell_fall*" \
         "scale \$text [list $t70_z/timing(B)/cell_fall(*)/values] 0.5" \
    typ  delay_doubled "*typ c00 hap_c2_1 B->Z when A cell_rise*" \
         "scale \$text [list "$t70_z/timing(B A)/cell_rise(*)/values"] 2.0" \
    typ  delay_far_corner_doubled "*typ cee hap_c2_1 A->Z when B cell_rise*" \
         "scale \$text [list "$t70_z/timing(A B)/cell_rise(*)/values"] 2.0 [list $t70_far]" \
    fast delay_far_corner_halved "*fast cee hap_c2_1 B->Z cell_fall*" \
         "scale \$text [list $t70_z/timing(B)/cell_fall(*)/values] 0.5 [list $t70_far]" \
    typ  transition_halved "*typ c00 hap_c2_1 A->Z when !B fall_transition*" \
         "scale \$text [list "$t70_z/timing(A !B)/fall_transition(*)/values"] 0.5" \
    typ  transition_far_corner_doubled "*typ cee hap_c2_1 A->Z when !B fall_transition*" \
         "scale \$text [list "$t70_z/timing(A !B)/fall_transition(*)/values"] 2.0 [list $t70_far]" \
    typ  rise_fall_swapped "*hap_c2_1 A->Z when B holds cell_fall, but there the bench sees A only make Z rise*" \
         {swap $text "cell_rise (" "cell_fall ("} \
    typ  sense_negative "*timing_sense negative_unate, bench positive_unate*" \
         {string map {"timing_sense : positive_unate" "timing_sense : negative_unate"} $text} \
    typ  not_combinational "*timing_type*" \
         {string map {"timing_type : combinational" "timing_type : rising_edge"} $text} \
    typ  when_swapped "*hap_c2_1 A->Z when B holds cell_fall, but there the bench sees A only make Z rise*" \
         {swap $text {when : "B";} {when : "!B";}} \
    typ  pin_cap_doubled "*hap_c2_1 pin A *capacitance*" \
         "scale \$text [list $t70_c/pin(A)/*capacitance*] 2.0" \
    typ  capacitance_doubled "*typ hap_c2_1 pin A capacitance: bench*" \
         "scale \$text [list $t70_c/pin(A)/capacitance] 2.0" \
    typ  internal_power_doubled "*typ c00 hap_c2_1 B->Z power when !A fall_power*" \
         "scale \$text [list "$t70_z/internal_power(B !A)/fall_power(*)/values"] 2.0" \
    typ  power_far_corner_doubled "*typ cee hap_c2_1 A->Z power when B rise_power*" \
         "scale \$text [list "$t70_z/internal_power(A B)/rise_power(*)/values"] 2.0 [list $t70_far]" \
    slow power_far_corner_halved "*slow cee hap_c2_1 B->Z power fall_power*" \
         "scale \$text [list $t70_z/internal_power(B)/fall_power(*)/values] 0.5 [list $t70_far]" \
    typ  passive_power_doubled "*hap_c2_1 pin A power when !B rise_power*" \
         "scale \$text [list $t70_c/pin(A)/internal_power(!B)/rise_power(*)/values] 2.0" \
    typ  leakage_halved "*leakage A&!B&Z*" \
         "scale \$text [list $t70_c/leakage_power(A&!B&Z)/value] 0.5" \
    typ  max_capacitance_doubled "*hap_c2_1 max_capacitance * above the drive's ceiling*" \
         "scale \$text [list $t70_z/max_capacitance] 2.0" \
    typ  max_capacitance_halved "*hap_c2_1 output transition at max_capacitance 0.15 (below the ceiling)*" \
         "scale \$text [list $t70_z/max_capacitance] 0.5" \
    typ  area_doubled "*hap_c2_1 area*" \
         "scale \$text [list $t70_c/area] 2.0" \
    typ  time_unit_ps "*cell_rise*" \
         {string map {{time_unit : "1ns"} {time_unit : "1ps"}} $text} \
    typ  axes_swapped "*template variables*" \
         {swap $text "input_net_transition" "total_output_net_capacitance"} \
    typ  thresholds_off "*threshold*" \
         {string map {"output_threshold_pct_rise : 50" "output_threshold_pct_rise : 40"} $text} \
] {
    ::t::must_fail "liberty: bench catches the $c Liberty with $name" \
        [list ::t70::damaged $c $name $script] $pattern
}
# min for max: one corner's tables labelled as another's
proc ::t70::relabel {text from to} {
    set c [dict get $::hapspec corners]
    string map [list [file rootname [dict get $c $from lib]] [file rootname [dict get $c $to lib]] \
        "nom_voltage : [dict get $c $from vdd]" "nom_voltage : [dict get $c $to vdd]" \
        "nom_temperature : [dict get $c $from temp]" "nom_temperature : [dict get $c $to temp]" \
        "voltage : [dict get $c $from vdd]" "voltage : [dict get $c $to vdd]" \
        "temperature : [dict get $c $from temp]" "temperature : [dict get $c $to temp]"] $text
}
::t::must_fail "liberty: bench catches the typ figures passed off as the slow Liberty" {
    ::t70::damaged slow typ_as_slow {relabel $text typ slow} typ
} "*slow c00 hap_c2_1 A->Z when B cell_rise*"
::t::must_fail "liberty: bench catches the fast figures passed off as the typ Liberty" {
    ::t70::damaged typ fast_as_typ {relabel $text fast typ} fast
} "*typ c00 hap_c2_1 A->Z when B cell_rise*"
}

# ---- step 10 (Liberty half): regenerate and compare --------------------------
# Every corner's file names what made it: each cell's extraction (sha256) and
# the characterizer (sha256 of its code, the catalogue's logic and the spec's
# part): both must be what the tree holds now; and its last line seals its
# values (char::seal): a figure changed at any point since the characterizer
# wrote it is caught at every corner.  The characterizer then makes the typ
# corner again from the extractions, and every figure of the stage's cells
# must be within 1% / 0.5 ps of the committed file.
proc ::t70::made_by {lib cells} {
    set f [open $lib]; set text [read $f]; close $f
    if {![regexp {Characterizer: sha256 ([0-9a-f]{64})} $text -> sha]} { error "[file tail $lib] names no characterizer" }
    set now [char::code_sha]
    if {$sha ne $now} { error "[file tail $lib] was made by other characterizer code (sha256 $sha, now $now): make lib" }
    dict for {cell nl} $cells {
        if {![regexp "/\\* $cell: \[^\n\]*Netlist: $cell\\.pex\\.spice sha256 (\[0-9a-f\]{64})" $text -> nsha]} {
            error "[file tail $lib]: no netlist sha256 for $cell"
        }
        set cur [lindex [exec sha256sum $nl] 0]
        if {$nsha ne $cur} { error "[file tail $lib]: $cell was made from another extraction ($nsha, now $cur): make lib" }
    }
    return 1
}
foreach c $::t70::corners {
    ::t::check "liberty: $c Liberty was made from today's extractions by today's characterizer" {
        ::t70::made_by [dict get $::t70::libs $c] $::t70::cells
    }
}
if {$::t70::once && [dict exists $::t70::cells $::t70::dcell]} {
    foreach {what from to} [list characterizer {Characterizer: sha256 } {Characterizer: sha256 0} \
                              extraction "$::t70::dcell.pex.spice sha256 " "$::t70::dcell.pex.spice sha256 0"] {
        ::t::must_fail "liberty: a typ Liberty naming another $what is caught" [list apply {{from to} {
            set lib [dict get $::t70::libs typ]
            set f [open $lib]; set text [read $f]; close $f
            set i [string first $from $text]
            if {$i < 0} { error "no '$from' in the Liberty" }
            set new [string replace $text $i [expr {$i + [string length $from]}] $to]
            set out [file join $::t70::work damaged made_by_typ.lib]
            file mkdir [file dirname $out]
            set f [open $out w]; puts -nonewline $f $new; close $f
            ::t70::made_by $out $::t70::cells
        }} $from $to] "*made*other*"
    }
}
foreach c $::t70::corners {
    ::t::check "liberty: the $c Liberty's values are as the characterizer sealed them" \
        [list char::values_sealed [dict get $::t70::libs $c]]
}
::t::check "liberty: characterizer makes the typ corner again from the extractions" {
    set out [::t70::part char {
        ::t::run tclsh char/char.tcl -cells [dict keys $::t70::cells] -corners typ -jobs $::t70::jobs \
            -outdir [file join $::t::build char regen] -work [file join $::t::build char run]
    }]
    puts "     [join [lsearch -all -inline [split $out \n] {char: *runs, *}]]"
    expr 1
}
# cells_of CELLS FLAT ?ONLY?: the figures of CELLS and the library's own
# (with ONLY, a flattened Liberty of CELLS alone: those of the library's own
# it has; the others, templates of other cells' drives, are not theirs)
proc ::t70::cells_of {cells flat {only ""}} {
    dict filter $flat script {k v} {
        expr {[regexp {^library\([^)]*\)/cell\(([^)]*)\)/} $k -> c] ? $c in $cells
            : ($only eq "" || [dict exists $only $k])}
    }
}
# regen_compare LIB CORNER: every figure of the stage's cells in LIB against
# the corner's regenerated file, within 1% / 0.5 ps; raises naming each
# difference
proc ::t70::regen_compare {lib corner} {
    set cs [dict keys $::t70::cells]
    set regen [file join $::t::build char regen [dict get $::hapspec corners $corner lib]]
    set new [cells_of $cs [lib::flatten [lib::parse $regen]]]
    set d [lib::compare_flat $new [cells_of $cs [lib::flatten [lib::parse $lib]] $new]]
    if {[llength $d]} { error "[llength $d] differences\n  [join [lrange $d 0 30] "\n  "]" }
    return 1
}
::t::check "liberty: every committed typ figure of [join [dict keys $::t70::cells] {, }] within 1% (0.5 ps) of the regenerated one" \
    [list ::t70::regen_compare [dict get $::t70::libs typ] typ]
# planted edits of the committed files, one figure each, at an inner point of
# a table (the bench samples only the corners and centre) at every corner,
# one leakage state, one word: each a copy (its first line says it is a
# deliberate test bug) that the seal must fail, and at typ the compare with
# the regenerated file too
set t70_z "*cell($::t70::dcell)/pin(Z)"
foreach {corner name script pattern} [expr {$::t70::once && [dict exists $::t70::cells $::t70::dcell] ? [list \
    typ  power_inner_1.5pct {scale $text {*pin(Z)/internal_power(A B)/rise_power(*)/values} 1.015 {2 4}} "*internal_power(A B)/rise_power*" \
    slow delay_inner_doubled "scale \$text {$t70_z/timing(A B)/cell_rise(*)/values} 2.0 {2 4}" "*timing(A B)/cell_rise*" \
    slow power_inner_halved "scale \$text {$t70_z/internal_power(B)/fall_power(*)/values} 0.5 {4 1}" "*internal_power(B)/fall_power*" \
    fast transition_inner_doubled "scale \$text {$t70_z/timing(A !B)/fall_transition(*)/values} 2.0 {1 5}" "*fall_transition*" \
    fast delay_inner_1.5pct "scale \$text {$t70_z/timing(B)/cell_fall(*)/values} 1.015 {5 2}" "*timing(B)/cell_fall*" \
    slow leakage_1.5pct {scale $text {*leakage_power(!A&B&Z)/value} 0.985} "*leakage_power(!A&B&Z)/value*" \
    fast sense {string map {"timing_sense : positive_unate" "timing_sense : non_unate"} $text} "*timing_sense*" \
] : {}}] {
    # the copy: the edit, and a first line saying it is a deliberate test bug
    # (the seal is over every byte, so the line is put in a second copy: the
    # seal must catch the edit alone)
    set lib [dict get $::t70::libs $corner]
    set f [open $lib]; set text [read $f]; close $f
    set new [apply [list text $script ::t70] $text]
    set out [file join $::t70::work damaged regen_${corner}_$name.lib]
    file mkdir [file dirname $out]
    set f [open $out w]; puts -nonewline $f $new; close $f
    set f [open $out.note w]
    puts $f "deliberate test bug: $name planted by tests/70_liberty in [file tail $out], a copy of [file tail $lib]"
    close $f
    ::t::check "liberty: the planted $name changes the $corner copy" [list expr {$new ne $text}]
    ::t::must_fail "liberty: the seal catches a $corner Liberty with $name" \
        [list char::values_sealed $out] "*a figure changed since char/char.tcl wrote it*"
    if {$corner eq "typ"} {
        ::t::must_fail "liberty: regeneration compare catches a typ Liberty with $name" \
            [list ::t70::regen_compare $out typ] $pattern
    }
}
# the seal itself: a copy without its last line, or with the line garbled
if {$::t70::once} {
    set lib [dict get $::t70::libs slow]
    set f [open $lib]; set text [read $f]; close $f
    set at [string last "\n/* Values: sha256 " $text]
    foreach {name new pattern} [list \
        unsealed [string range $text 0 $at] "*has no seal*" \
        garbled  [string map {"of every byte above" "of the bytes above"} $text] "*last line is not a seal*" \
    ] {
        set out [file join $::t70::work damaged seal_$name.lib]
        file mkdir [file dirname $out]
        set f [open $out w]; puts -nonewline $f $new; close $f
        ::t::must_fail "liberty: a slow Liberty $name is refused" [list char::values_sealed $out] $pattern
    }
}
puts "     time: [join [lmap {k v} $::t70::timing {format "%s %.0f s" $k [expr {$v / 1000.0}]}] {, }]"
