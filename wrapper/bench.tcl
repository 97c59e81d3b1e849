# The wrapper bench: one ngspice run of a routed, extracted wrapper, its
# figures and its checks (wrapper/run.tcl calls it; the tests call the check
# procs on recorded and made-up waveforms).
#
# The bench, the same for every row (spec.tcl `wrapper`): every Cin and Din
# from an ideal source through one kit sg13g2_buf_1 (extracted) on a supply of
# its own; event k moves every Cin the same way, Cin[j] crossing 50 % `stagger`
# after Cin[j-1], and toggles every Din bit at Cin[0]'s time; `load` on Cout and
# on each Dout; RESET_B low until the first event's run-in; `warmup` events,
# then `measured` ones, an event every `period`.  The data flops' supply pin
# goes to a source of its own (same voltage): the wrapper's energy is both
# sources', the data flops' share the second's.
#
# The netlist the bench runs is the extraction with three kinds of edit, each
# undone by hapw::unbench to prove it (tests/96_wrapper): the top subcircuit
# gains ports (VDD_DATA and the probed inner nets), the data flops' VDD pin is
# on VDD_DATA, and top-level net names with a '/' (Magic names a net without
# a label after an instance pin, hap_c2_1_0/Z) have it as '_', so that every
# node the bench reads has a plain name.
source [file join [file dirname [file normalize [info script]]] wrapper.tcl]
source [file join $hapw::root sim common.tcl]
source [file join $hapw::root char liberty_read.tcl]

# ---------------------------------------------------------------- extraction
# nodes_of WORDS: a card's words without its name=value parameters
proc hapw::nodes_of {words} { return [lsearch -all -inline -not -glob $words *=*] }
# parse_pex TEXT: dict subckts NAME -> {ports P lines L} (L the element cards,
# continuation lines joined), top -> the last subcircuit's name.
proc hapw::parse_pex {text} {
    set subs [dict create]; set cur ""; set top ""
    foreach l [hapsim::spice_lines $text] {
        set t [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s*(.*)$} $t -> name rest]} {
            set cur $name; set top $name
            dict set subs $name [dict create ports [nodes_of $rest] lines {}]
        } elseif {[regexp -nocase {^\.ends} $t]} {
            set cur ""
        } elseif {$cur ne "" && $t ne "" && ![string match {[*$]*} $t]} {
            dict with subs $cur { lappend lines $t }
        }
    }
    if {$top eq ""} { error "no subcircuit in the extraction" }
    return [dict create subckts $subs top $top]
}
# instances PARSED: the top subcircuit's cell instances: list of
# {name cell conn} with conn a dict pin -> net (the cell's ports by name).
proc hapw::instances {parsed} {
    set subs [dict get $parsed subckts]
    set out {}
    foreach l [dict get $subs [dict get $parsed top] lines] {
        if {![string match -nocase x* $l]} continue
        set w [regexp -all -inline {\S+} $l]
        set w [nodes_of $w]
        set cell [lindex $w end]
        if {![dict exists $subs $cell]} continue
        set ports [dict get $subs $cell ports]
        set nets [lrange $w 1 end-1]
        if {[llength $ports] != [llength $nets]} { error "instance [lindex $w 0] of $cell: [llength $nets] nets for [llength $ports] ports" }
        set conn {}
        foreach p $ports n $nets { dict set conn $p $n }
        lappend out [list [lindex $w 0] $cell $conn]
    }
    return $out
}
# roles PARSED DATA: the nets and instances the bench needs, found by
# connectivity: dict gc (the flops' common CLK net), cout_d (Cout flop's D),
# flops {inst {D .. CLK .. Q ..}}, data_flops (instance names), cout_flop.
proc hapw::roles {parsed data} {
    variable flop
    set flops {}; set data_flops {}; set cout_flop ""; set clks {}
    foreach i [instances $parsed] {
        lassign $i name cell conn
        if {$cell ne $flop} continue
        dict set flops $name $conn
        dict set clks [dict get $conn CLK] 1
        set q [dict get $conn Q]
        if {$q eq "cout"} { set cout_flop $name } elseif {[regexp {^dout(\d+)$} $q]} { lappend data_flops $name }
    }
    if {[dict size $clks] != 1} { error "the flops' clocks are [dict size $clks] nets ([dict keys $clks]), want one GC net" }
    if {$cout_flop eq "" || [llength $data_flops] != $data} {
        error "found [llength $data_flops] data flops (want $data) and Cout's flop '$cout_flop'"
    }
    return [dict create gc [lindex [dict keys $clks] 0] cout_d [dict get $flops $cout_flop D] \
                flops $flops data_flops $data_flops cout_flop $cout_flop]
}
proc hapw::safe_net {n} { return [string map {/ _} $n] }
# renamed PARSED: the top subcircuit's nets with a '/', each -> its safe name
proc hapw::renamed {parsed} {
    set nets [dict create]
    foreach l [dict get $parsed subckts [dict get $parsed top] lines] {
        foreach w [lrange [regexp -all -inline {\S+} $l] 1 end] {
            if {[string match */* $w]} { dict set nets $w [safe_net $w] }
        }
    }
    return $nets
}

# bench_netlist TEXT ROLES PROBES: the netlist the bench runs (see the head of
# this file).  PROBES: top-level nets to bring out as ports (named as
# safe_net gives).  Returns {text ports-added}.
proc hapw::bench_netlist {text roles probes} {
    set parsed [parse_pex $text]
    set top [dict get $parsed top]
    set nets [renamed $parsed]
    set safe [dict values $nets]
    if {[llength [lsort -unique $safe]] != [llength $safe]} { error "two nets have the same name once '/' is '_'" }
    foreach w [dict get $parsed subckts $top ports] {
        if {$w in $safe} { error "net name $w clashes with a renamed net" }
    }
    set data_flops [dict get $roles data_flops]
    set added [concat VDD_DATA [lmap p $probes {safe_net $p}]]
    set out {}; set in_top 0
    foreach l [hapsim::spice_lines $text] {
        set t [string trim $l]
        if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $top]\\s" $t]} {
            set in_top 1
            lappend out "$t [join $added]"
            continue
        }
        if {$in_top && [regexp -nocase {^\.ends} $t]} { set in_top 0 }
        if {$in_top && [regexp {^(\S+)(\s.*)$} $t -> name rest]} {
            set w [regexp -all -inline {\S+} $rest]
            set w [lmap x $w {if {[dict exists $nets $x]} {dict get $nets $x} else {set x}}]
            if {$name in $data_flops} {
                set ports [dict get $parsed subckts $::hapw::flop ports]
                set k [lsearch -exact $ports VDD]
                if {$k < 0} { error "$::hapw::flop has no VDD port in the extraction" }
                lset w $k VDD_DATA
            }
            set t "$name [join $w]"
        }
        lappend out $t
    }
    return [list [join $out \n] $added]
}
# unbench BENCH_TEXT ROLES EXTRACTION_TEXT: error unless the bench netlist,
# its edits undone, is the extraction (card for card).
proc hapw::unbench {btext roles etext} {
    set parsed [parse_pex $etext]
    set top [dict get $parsed top]
    set back [dict create]
    dict for {n safe} [renamed $parsed] { dict set back $safe $n }
    set want [lmap l [hapsim::spice_lines $etext] {string trim $l}]
    set kvdd [lsearch -exact [dict get $parsed subckts $::hapw::flop ports] VDD]
    set got {}
    foreach l [hapsim::spice_lines $btext] {
        set t [string trim $l]
        if {[regexp -nocase "^\\.subckt\\s+[string map {. \\.} $top]\\s" $t]} {
            set n [llength [dict get $parsed subckts $top ports]]
            set t [join [lrange [regexp -all -inline {\S+} $t] 0 [expr {$n + 1}]]]
        } elseif {[regexp {^(\S+)(\s.*)$} $t -> name rest] && ![string match .* $name]} {
            set w [regexp -all -inline {\S+} $rest]
            # VDD_DATA only on a data flop's VDD pin, and there always
            if {$name in [dict get $roles data_flops]} {
                if {[lindex $w $kvdd] ne "VDD_DATA"} { error "data flop $name is not on VDD_DATA" }
                lset w $kvdd VDD
            }
            if {"VDD_DATA" in $w} { error "$name: VDD_DATA on a card that is not a data flop's VDD pin" }
            set t "$name [join [lmap x $w {if {[dict exists $back $x]} {dict get $back $x} else {set x}}]]"
        }
        lappend got $t
    }
    # compared word by word: continuation lines join with extra blanks
    set want [lmap t $want {join [regexp -all -inline {\S+} $t]}]
    set got [lmap t $got {join [regexp -all -inline {\S+} $t]}]
    if {[llength $got] != [llength $want]} { error "the bench netlist has [llength $got] lines, the extraction [llength $want]" }
    foreach g $got w $want {
        if {$g ne $w} { error "the bench netlist is not the extraction: '$g' against '$w'" }
    }
    return 1
}

# ---------------------------------------------------------------- stimulus
# The bench's times (ns): reset released at `t_rst`, event k at t0 + k*P.
proc hapw::timing {} {
    set P [spec period]
    return [dict create P $P t_rst 0.5 t0 2.0 events [expr {[spec warmup] + [spec measured]}]]
}
proc hapw::event_time {tm k} { return [expr {[dict get $tm t0] + $k * [dict get $tm P]}] }
# din_level I K: Din[I]'s level for event K (set at the event): bits start
# alternating and every bit toggles every event.
proc hapw::din_level {i k} { return [expr {($i + $k + 1) % 2}] }
# cin_level K: every control input's level after event K.
proc hapw::cin_level {k} { return [expr {($k + 1) % 2}] }

proc hapw::ramp {} {
    return [expr {[spec in_slew] / ([hapsim::spec char slew_hi] - [hapsim::spec char slew_lo])}]
}
# pwl NAME NODE LEVELS TIMES VDD: a source at LEVELS(0) before the first time,
# a ramp to each next level centred on its time.
proc hapw::pwl {name node v0 edges vdd} {
    set r [ramp]
    set pts [list 0 [expr {$v0 * $vdd}]]
    set v $v0
    foreach {t lvl} $edges {
        if {$lvl == $v} continue
        lappend pts [format %.6fn [expr {$t - $r/2}]] [expr {$v*$vdd}] [format %.6fn [expr {$t + $r/2}]] [expr {$lvl*$vdd}]
        set v $lvl
    }
    return "$name $node 0 PWL([join $pts])"
}

# The input driver (the kit's sg13g2_buf_1, extracted): its ports, and an
# instance driving OUT from IN on the drivers' supply vdd_in.
proc hapw::buf_ports {file} {
    if {![regexp -nocase -line {^\.subckt\s+sg13g2_buf_1\s+(.*)$} [hapw::slurp $file] -> ports]} {
        error "no sg13g2_buf_1 subcircuit in $file"
    }
    return $ports
}
proc hapw::buf_card {name ports out in} {
    set conn [dict create X $out A $in VDD vdd_in VSS 0]
    return "$name [lmap p $ports {dict get $conn $p}] sg13g2_buf_1"
}
proc hapw::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }

# deck_head TITLE CORNER TOP NODES NETLIST BUF: both decks' first lines, as
# a list: the corner's models, the netlists, options, the three supplies
# (the wrapper's, its data flops', the input drivers') and the wrapper Xw.
proc hapw::deck_head {title corner top nodes netlist buf} {
    set c [hapsim::corner $corner]; set vdd [dict get $c vdd]
    set lib [file join $hapsim::kit libs.tech ngspice models cornerMOSlv.lib]
    return [list "* $title: $top at $corner" ".lib $lib [dict get $c mos]" \
                ".include $buf" ".include $netlist" ".temp [dict get $c temp]" \
                ".option [spec options]" \
                "Vdd vdd 0 $vdd" "Vdata vdd_data 0 $vdd" "Vin vdd_in 0 $vdd" "Xw [join $nodes] $top"]
}
# deck CORNER TOP NODES CTL DATA NETLIST BUF: the bench deck.  NODES: the
# bench node of each port of the bench subcircuit TOP, in order.
proc hapw::deck {corner top nodes ctl data netlist buf} {
    set vdd [dict get [hapsim::corner $corner] vdd]
    set tm [timing]
    set d [deck_head "wrapper bench" $corner $top $nodes $netlist $buf]
    set bufports [buf_ports $buf]
    set n [dict get $tm events]
    for {set j 0} {$j < $ctl} {incr j} {
        set edges {}
        for {set k 0} {$k < $n} {incr k} {
            lappend edges [expr {[event_time $tm $k] + $j * [spec stagger]}] [cin_level $k]
        }
        lappend d [pwl Vcin$j src_cin$j 0 $edges $vdd] [buf_card Xbc$j $bufports cin$j src_cin$j]
    }
    for {set i 0} {$i < $data} {incr i} {
        set edges {}
        for {set k 0} {$k < $n} {incr k} { lappend edges [event_time $tm $k] [din_level $i $k] }
        lappend d [pwl Vdin$i src_din$i [din_level $i -1] $edges $vdd] [buf_card Xbd$i $bufports din$i src_din$i]
        lappend d "Cld$i dout$i 0 [expr {[spec load]*1e3}]f"
    }
    lappend d "Clc cout 0 [expr {[spec load]*1e3}]f"
    lappend d [pwl Vrst rst_n 0 [list [dict get $tm t_rst] 1] $vdd]
    set tstop [event_time $tm $n]
    set ta [format %.6fn [event_time $tm [spec warmup]]]
    set tb [format %.6fn $tstop]
    set vecs [concat [list v(gc) v(cout) v(cout_d) v(rst_n)] \
                  [lmap j [hapw::lseq $ctl] {string cat v(cin$j)}] \
                  [lmap i [hapw::lseq $data] {string cat v(din$i)}] \
                  [lmap i [hapw::lseq $data] {string cat v(dout$i)}]]
    lappend d ".control" "tran 1p [format %.6fn $tstop] 0 [format %.6fn [spec tmax]]" \
        "meas tran q_all integ i(vdd) from=$ta to=$tb" \
        "meas tran q_data integ i(vdata) from=$ta to=$tb" \
        "meas tran q_in integ i(vin) from=$ta to=$tb" \
        "set wr_singlescale" "set wr_vecnames" "option numdgt=7" \
        "wrdata waves.dat [join $vecs]" ".endc" ".end"
    return [join $d \n]
}

# ---------------------------------------------------------------- figures
# waves FILE: the bench's waveforms (hapsim::wave_read), time in ns.
proc hapw::waves {file} {
    set w [hapsim::wave_read $file]
    dict set w t [lmap x [dict get $w t] {expr {$x * 1e9}}]
    return $w
}
# measure W CTL DATA CORNER: the figures and the per-event record from the
# waveforms W (hapsim::wave_read of waves.dat, vectors v(gc) ...).
proc hapw::measure {w ctl data corner} {
    set vdd [dict get [hapsim::corner $corner] vdd]
    set tm [timing]; set P [dict get $tm P]
    set half [expr {0.5 * $vdd}]
    set ev {}
    for {set k 0} {$k < [dict get $tm events]} {incr k} {
        set t [event_time $tm $k]; set tn [expr {$t + $P}]
        set e [expr {[cin_level $k] ? "rise" : "fall"}]
        set r [dict create k $k from $t to $tn edge $e]
        dict set r t_cin [hapsim::cross $w v(cin[expr {$ctl-1}]) $half $e $t $tn]
        set last v(dout[expr {$data-1}])
        set de [expr {[din_level [expr {$data-1}] $k] ? "rise" : "fall"}]
        dict set r t_dout [hapsim::cross $w $last $half $de $t $tn]
        dict set r gc_rise [hapsim::cross $w v(gc) $half rise $t $tn]
        dict set r gc_fall [expr {[dict get $r gc_rise] eq "" ? "" : [hapsim::cross $w v(gc) $half fall [dict get $r gc_rise] $tn]}]
        lappend ev $r
    }
    return $ev
}

# ---------------------------------------------------------------- checks
# Each check takes the waveforms and the bench's facts and returns a list of
# failures (empty: passed); `checks` runs them all.  Limits: spec `wrapper`.
#
# crossings W VEC LEVEL FROM TO: every crossing of LEVEL in [FROM, TO] as
# {time edge}.
proc hapw::crossings {w vec level from to} {
    set out {}
    set t $from
    while 1 {
        set r [hapsim::cross $w $vec $level rise $t $to]
        set f [hapsim::cross $w $vec $level fall $t $to]
        if {$r eq "" && $f eq ""} break
        if {$f eq "" || ($r ne "" && $r <= $f)} { lappend out [list $r rise]; set t [expr {$r + 1e-6}] } \
        else { lappend out [list $f fall]; set t [expr {$f + 1e-6}] }
    }
    return $out
}
# one GC pulse per event, no glitch: at the glitch level and at 50 % GC goes
# up once and down once in every event's window.
proc hapw::check_pulses {w vdd events} {
    set bad {}
    foreach e $events {
        foreach lvl [list [spec glitch] 0.5] {
            set x [crossings $w v(gc) [expr {$lvl * $vdd}] [dict get $e from] [dict get $e to]]
            if {[lmap c $x {lindex $c 1}] ne {rise fall}} {
                lappend bad "event [dict get $e k]: GC crosses [expr {$lvl*100}] % of VDD as {[lmap c $x {lindex $c 1}]}, want one rise then one fall"
            }
        }
    }
    return $bad
}
# moves W VEC VDD EVENT: VEC's 50 % crossings in the event's window, in
# order, as rise/fall.
proc hapw::moves {w vec vdd e} {
    return [lmap c [crossings $w $vec [expr {0.5*$vdd}] [dict get $e from] [dict get $e to]] {lindex $c 1}]
}
# Cout toggles once an event, to the event's phase (the inputs' new level).
proc hapw::check_cout {w vdd events} {
    set bad {}
    foreach e $events {
        set want [expr {[cin_level [dict get $e k]] ? "rise" : "fall"}]
        set got [moves $w v(cout) $vdd $e]
        if {$got ne [list $want]} { lappend bad "event [dict get $e k]: Cout moves {$got}, want {$want}" }
    }
    return $bad
}
# the settled state at each event's end: over the last `settle` of the
# window GC low, Cout at the event's phase, every Dout at the Din set for
# the event, each within `glitch` of its rail the whole time.
proc hapw::check_state {w vdd events data} {
    set bad {}
    set g [expr {[spec glitch] * $vdd}]
    foreach e $events {
        set k [dict get $e k]
        set b [dict get $e to]; set a [expr {$b - [spec settle] * ($b - [dict get $e from])}]
        set want [dict create v(gc) 0 v(cout) [cin_level $k]]
        for {set i 0} {$i < $data} {incr i} { dict set want v(dout$i) [din_level $i $k] }
        dict for {vec lvl} $want {
            set lo [hapsim::extreme $w $vec $a $b min]; set hi [hapsim::extreme $w $vec $a $b max]
            if {$lvl ? ($lo < $vdd - $g) : ($hi > $g)} {
                lappend bad "event $k: $vec not settled at $lvl ([format %.3f $lo] - [format %.3f $hi] V over the window's last [spec settle])"
            }
        }
    }
    return $bad
}
# Dout takes the Din set before the event: each Dout moves to it, once, or
# stays when it holds it already (the reset state before the first event).
proc hapw::check_dout {w vdd events data} {
    set bad {}
    foreach e $events {
        set k [dict get $e k]
        for {set i 0} {$i < $data} {incr i} {
            set was [expr {$k == 0 ? 0 : [din_level $i [expr {$k - 1}]]}]
            set now [din_level $i $k]
            set want [expr {$now == $was ? {} : ($now ? "rise" : "fall")}]
            set got [moves $w v(dout$i) $vdd $e]
            if {$got ne $want} { lappend bad "event $k: Dout$i moves {$got}, want {$want} (Din$i before the event)" }
        }
    }
    return $bad
}
# GC at every flop's CLK within `swing` of both rails.  CLKS: dict flop ->
# vector (the C-only extraction has no wire resistance: one GC node).
proc hapw::check_swing {w vdd events clks} {
    set bad {}
    set s [expr {[spec swing] * $vdd}]
    foreach e $events {
        if {[dict get $e gc_rise] eq "" || [dict get $e gc_fall] eq ""} { lappend bad "event [dict get $e k]: no GC pulse"; continue }
        dict for {f vec} $clks {
            set hi [hapsim::extreme $w $vec [dict get $e gc_rise] [dict get $e gc_fall] max]
            set lo [hapsim::extreme $w $vec [dict get $e from] [dict get $e gc_rise] min]
            if {$hi < $vdd - $s || $lo > $s} {
                lappend bad "event [dict get $e k]: $f CLK spans [format %.3f $lo] - [format %.3f $hi] V, want within [spec swing] x VDD of both rails"
            }
        }
    }
    return $bad
}
# GC width (50 - 50 %) above the flops' min_pulse_width, derated:
# width x early >= mpw x late; MPW a proc of the CLK slew (ns).
proc hapw::check_mpw {w vdd events mpw} {
    set bad {}
    set early [hapsim::spec derates early]; set late [hapsim::spec derates late]
    foreach e $events {
        if {[dict get $e gc_fall] eq ""} { lappend bad "event [dict get $e k]: no GC pulse"; continue }
        set width [expr {[dict get $e gc_fall] - [dict get $e gc_rise]}]
        set sl [hapsim::slew $w v(gc) rise [dict get $e from] $vdd]
        set m [{*}$mpw $sl]
        if {$width * $early < $m * $late} {
            lappend bad "event [dict get $e k]: GC width [format %.4f $width] ns under min_pulse_width [format %.4f $m] ns (x $late / $early)"
        }
    }
    return $bad
}
# Every flop's D stable for setup before GC rises and hold after: D's last
# 50 % crossing before GC's rise at least SETUP earlier, its next one at least
# HOLD later.  DS: dict flop -> vector of its D; CONS: a proc of
# {kind edge d_slew clk_slew} returning the constraint (ns), taken late.
proc hapw::check_setup_hold {w vdd events ds cons} {
    set bad {}
    set late [hapsim::spec derates late]; set early [hapsim::spec derates early]
    set half [expr {0.5 * $vdd}]
    foreach e $events {
        set tg [dict get $e gc_rise]
        if {$tg eq ""} { lappend bad "event [dict get $e k]: no GC pulse"; continue }
        set csl [hapsim::slew $w v(gc) rise [dict get $e from] $vdd]
        dict for {f vec} $ds {
            set x [crossings $w $vec $half [expr {[dict get $e from] - 0.5*([dict get $e to] - [dict get $e from])}] [dict get $e to]]
            set before {}; set after {}
            foreach c $x {
                if {[lindex $c 0] <= $tg} { set before $c } elseif {$after eq ""} { set after $c }
            }
            foreach {kind c} [list setup $before hold $after] {
                if {$c eq ""} continue
                lassign $c tc edge
                set dsl [hapsim::slew $w $vec $edge [expr {$tc - 1.0}] $vdd]
                set req [{*}$cons $kind $edge $dsl $csl]
                set req [expr {$req > 0 ? $req * $late : $req * $early}]
                set sep [expr {$kind eq "setup" ? $tg - $tc : $tc - $tg}]
                if {$sep < $req} {
                    lappend bad "event [dict get $e k]: $f D ($edge) [format %.4f $sep] ns [expr {$kind eq "setup" ? "before" : "after"}] GC rises, $kind needs [format %.4f $req] ns"
                }
            }
        }
    }
    return $bad
}

# ---------------------------------------------------------------- the kit flop's Liberty
# flop_table CORNER PIN TYPE KIND: a constraint table of the kit flop (spec
# corner kitlib), e.g. D setup_rising rise_constraint, CLK min_pulse_width
# rise_constraint; dict index_1 ?index_2? values variables.
proc hapw::flop_table {corner pin type kind} {
    variable flop; variable libs
    set f [file join $hapsim::kit libs.ref sg13g2_stdcell lib [dict get [hapsim::corner $corner] kitlib]]
    if {![info exists libs($f)]} { set libs($f) [lib::parse $f] }
    set lib [lindex $libs($f) 0 3]
    foreach it [lib::group $lib [list [list cell $flop] [list pin $pin]]] {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "timing"} continue
        if {[lib::attr [lindex $it 3] timing_type] ne $type} continue
        foreach c [lindex $it 3] {
            if {[lindex $c 0] ne "group" || [lindex $c 1] ne $kind} continue
            set t [lib::group $lib [list [list lu_table_template [lindex $c 2 0]]]]
            set d [dict create variables [list [lib::attr $t variable_1] [lib::attr $t variable_2]]]
            foreach x [lindex $c 3] {
                if {[lindex $x 0] eq "complex"} { dict set d [lindex $x 1] [lib::rows [lindex $x 2]] }
            }
            dict set d index_1 [lindex [dict get $d index_1] 0]
            if {[dict exists $d index_2]} { dict set d index_2 [lindex [dict get $d index_2] 0] }
            return $d
        }
    }
    error "$f: no $type $kind on $flop $pin"
}
# constraint CORNER KIND EDGE D_SLEW CLK_SLEW: setup or hold (ns) of the
# flop's D for a D edge, at the two slews (the template's variable order).
proc hapw::constraint {corner kind edge dsl csl} {
    set t [flop_table $corner D ${kind}_rising [expr {$edge eq "rise" ? "rise_constraint" : "fall_constraint"}]]
    set at [dict create constrained_pin_transition $dsl related_pin_transition $csl]
    lassign [dict get $t variables] v1 v2
    set col {}
    foreach row [dict get $t values] { lappend col [hapsim::interp1 [dict get $t index_2] $row [dict get $at $v2]] }
    return [hapsim::interp1 [dict get $t index_1] $col [dict get $at $v1]]
}
# mpw CORNER SLEW: the flop's CLK min_pulse_width (high pulse) at SLEW.
proc hapw::mpw {corner slew} {
    set t [flop_table $corner CLK min_pulse_width rise_constraint]
    return [hapsim::interp1 [dict get $t index_1] [lindex [dict get $t values] 0] $slew]
}

# ---------------------------------------------------------------- sum C*V^2
# The cross-check of the supply energy: every wrapper node's capacitance
# (the extraction's capacitors, each at both its ends, and the devices'
# from the model at two operating points, as hapsim::node_caps does for a
# cell) times VDD times its settled rises over one two-phase cycle (the
# first measured one), plus the bench's loads.  Input nets (charged by the
# input drivers) and the rails are left out.
#
# topnet NET PORTS: a top-level net's vector: a port is the bench node of
# the same name (rails and probes are mapped by the caller), any other net xw.NET
proc hapw::topnet {n tports} {
    if {$n in $tports} { return [string tolower $n] }
    return "xw.[string tolower [safe_net $n]]"
}
# addcap VAR NODE C: add C to NODE's entry of the dict in VAR
proc hapw::addcap {var n c} {
    upvar 1 $var caps
    dict set caps $n [expr {([dict exists $caps $n] ? [dict get $caps $n] : 0.0) + $c}]
}
# flat PARSED: the extraction flattened: dict caps {node -> F} (node = its
# ngspice vector name, in lower case), mos {{path model d g s} ..}, nodes.
proc hapw::flat {parsed} {
    set subs [dict get $parsed subckts]
    set top [dict get $parsed top]
    set tports [dict get $subs $top ports]
    set caps [dict create]; set mos {}
    foreach l [dict get $subs $top lines] {
        set w [nodes_of [regexp -all -inline {\S+} $l]]
        if {[string match -nocase c* [lindex $w 0]]} {
            set v [hapsim::spice_number [lindex $w 3]]
            foreach n [lrange $w 1 2] { addcap caps [topnet $n $tports] $v }
        }
    }
    foreach i [instances $parsed] {
        lassign $i iname cell conn
        set ports [dict get $subs $cell ports]
        set local [dict create]
        foreach p $ports { dict set local $p [topnet [dict get $conn $p] $tports] }
        set pre xw.[string tolower $iname]
        foreach l [dict get $subs $cell lines] {
            set w [nodes_of [regexp -all -inline {\S+} $l]]
            set nodes {}
            foreach n [lrange $w 1 end] {
                lappend nodes [expr {[dict exists $local $n] ? [dict get $local $n] : "$pre.[string tolower $n]"}]
            }
            if {[string match -nocase c* [lindex $w 0]]} {
                set v [hapsim::spice_number [lindex $w 3]]
                foreach n [lrange $nodes 0 1] { addcap caps $n $v }
            } elseif {[string match -nocase x* [lindex $w 0]] && [hapsim::is_mos_model [lindex $w 5]]} {
                lassign $nodes d g s
                lappend mos [list $pre.[string tolower [lindex $w 0]] [string tolower [lindex $w 5]] $d $g $s]
                foreach n [list $d $g $s] { addcap caps $n 0.0 }
            }
        }
    }
    return [dict create caps $caps mos $mos]
}
# cv2_plan PARSED ROLES DIR: the flattened wrapper with its probes named as
# the bench names them, the nodes whose charge the wrapper's supplies pay
# for, and the .meas lines reading their settled voltages (before the first
# measured event and after each of the cycle's two events).
proc hapw::cv2_plan {parsed roles dir} {
    set f [flat $parsed]
    set map [dict create vdd vdd vss 0 xw.[string tolower [safe_net [dict get $roles gc]]] gc \
                 xw.[string tolower [safe_net [dict get $roles cout_d]]] cout_d]
    set caps [dict create]
    dict for {n c} [dict get $f caps] {
        if {[dict exists $map $n]} { set n [dict get $map $n] }
        addcap caps $n $c
    }
    set mos [lmap m [dict get $f mos] {
        lassign $m p model d g s
        list $p $model {*}[lmap n [list $d $g $s] {expr {[dict exists $map $n] ? [dict get $map $n] : $n}}]
    }]
    set nodes [lsort [lmap n [dict keys $caps] {
        expr {[regexp {^(vdd|0|vdd_data|cin\d+|din\d+|rst_n)$} $n] ? [continue] : $n}}]]
    set tm [timing]
    set meas {}
    foreach k {0 1 2} {
        set te [format %.6fn [expr {[event_time $tm [expr {[spec warmup] + $k}]] - 0.01 * [dict get $tm P]}]]
        set i 0
        foreach n $nodes { lappend meas "meas tran vs_${k}_$i find v($n) at=$te"; incr i }
    }
    # a node that pulses and returns (GC, the flops' inner clocks) settles
    # where it was: its excursion within each event is read too
    foreach k {0 1} {
        set ta [format %.6fn [event_time $tm [expr {[spec warmup] + $k}]]]
        set tb [format %.6fn [event_time $tm [expr {[spec warmup] + $k + 1}]]]
        set i 0
        foreach n $nodes {
            lappend meas "meas tran vx_${k}_$i max v($n) from=$ta to=$tb" "meas tran vn_${k}_$i min v($n) from=$ta to=$tb"
            incr i
        }
    }
    return [dict create caps $caps mos $mos nodes $nodes meas [join $meas \n] dir $dir]
}
# opcaps_deck CORNER TOP NODES CTL DATA NETLIST BUF CV2: every device's
# capacitances at two operating points (every input low, every input high;
# RESET_B high): "PARSTATE <state>", then "@n.<path>.n<model>[<par>] = value"
# a line.  Every value is saved (.save) and printed at once (print all) after
# each operating point: a let and an echo a value grow slower with the plot
# (hapw_a_4x16, 9030 values: 72 s of CPU), a print a value took 20 s, print
# all 8.8 s, the same values.
proc hapw::opcaps_deck {corner top nodes ctl data netlist buf cv2} {
    set vdd [dict get [hapsim::corner $corner] vdd]
    set d [deck_head "wrapper device capacitances" $corner $top $nodes $netlist $buf]
    lappend d "Vrst rst_n 0 $vdd"
    set srcs {}
    foreach {p n} [list cin $ctl din $data] {
        for {set j 0} {$j < $n} {incr j} {
            lappend d "Vs_$p$j src_$p$j 0 dc 0" [buf_card Xb_$p$j [buf_ports $buf] $p$j src_$p$j]
            lappend srcs Vs_$p$j
        }
    }
    foreach m [dict get $cv2 mos] {
        lassign $m path model
        lappend d ".save [join [lmap p {cgg cgsol cgdol cdd css cjd cjs} {opcap $path $model $p}]]"
    }
    lappend d ".control"
    foreach st {0 1} {
        foreach s $srcs { lappend d "alter $s dc=[expr {$st * $vdd}]" }
        lappend d op "echo PARSTATE $st" "print all"
    }
    lappend d .endc .end
    return [join $d \n]
}
proc hapw::opcap {path model p} { return "@n.$path.n$model\[$p\]" }
# cv2_total CV2 LOG VDD DATA: {fJ per-node} of one two-phase cycle: each
# node's capacitance (wire + devices, the two operating points' mean) x VDD x
# what each of the cycle's two events raises it by (hapw::rise; LOG: the
# bench's readings; CV2 oplog: the operating points'), plus `load` on Cout
# and each Dout.
proc hapw::cv2_total {cv2 log vdd data} {
    set par [dict create]; set st ""
    foreach l [split [dict get $cv2 oplog] \n] {
        if {[regexp {^PARSTATE (\d)$} $l -> st]} continue
        if {$st ne "" && [regexp {^(@n\.\S+) = (\S+)$} $l -> k x]} { dict set par "$st $k" $x }
    }
    set caps [dict create]
    foreach n [dict get $cv2 nodes] { dict set caps $n [dict get $cv2 caps $n] }
    foreach m [dict get $cv2 mos] {
        lassign $m path model d g s
        foreach st {0 1} {
            foreach p {cgg cgsol cgdol cdd css cjd cjs} {
                set k "$st [opcap $path $model $p]"
                if {![dict exists $par $k] || ![string is double -strict [dict get $par $k]]} {
                    error "no $p of $path at operating point $st (opcaps.log in [dict get $cv2 dir])"
                }
                set $p [dict get $par $k]
            }
            foreach {nd cv} [list $g [expr {$cgg + $cgsol + $cgdol}] $d [expr {$cdd + $cgdol + $cjd}] \
                                 $s [expr {$css + $cgsol + $cjs}]] {
                if {[dict exists $caps $nd]} { dict set caps $nd [expr {[dict get $caps $nd] + 0.5 * $cv}] }
            }
        }
    }
    set ld [expr {[spec load] * 1e-12}]
    foreach n [concat cout [lmap i [lseq $data] {string cat dout$i}]] {
        if {![dict exists $caps $n]} { error "no node $n among the wrapper's nodes" }
        dict set caps $n [expr {[dict get $caps $n] + $ld}]
    }
    set names {}
    for {set j 0} {$j < [llength [dict get $cv2 nodes]]} {incr j} {
        lappend names vs_0_$j vs_1_$j vs_2_$j vx_0_$j vn_0_$j vx_1_$j vn_1_$j
    }
    set v [hapsim::meas_values $log $names]
    set tot 0.0; set per {}
    set j 0
    foreach n [dict get $cv2 nodes] {
        set up 0.0
        foreach a {0 1} {
            set b [expr {$a + 1}]
            set up [expr {$up + [rise [dict get $v vs_${a}_$j] [dict get $v vs_${b}_$j] \
                                         [dict get $v vx_${a}_$j] [dict get $v vn_${a}_$j] $vdd]}]
        }
        set e [expr {[dict get $caps $n] * $vdd * $up * 1e15}]
        if {$e > 0} { dict set per $n [list [expr {[dict get $caps $n] * 1e15}] $up $e] }
        set tot [expr {$tot + $e}]
        incr j
    }
    return [list $tot $per]
}
# rise START END MAX MIN VDD: what the supply raises a node by in one event:
# its settled rise; for a node that ends where it started, its excursion
# (up and back from low: MAX - START; down and back from high: END - MIN).
proc hapw::rise {s e mx mn vdd} {
    if {abs($e - $s) > 0.5 * $vdd} { return [expr {$e > $s ? $e - $s : 0.0}] }
    return [expr {$s < 0.5 * $vdd ? max(0.0, $mx - $s) : max(0.0, $e - $mn)}]
}
# cv2_check E CV2: the supply energy of a cycle against sum C*V^2, both fJ:
# |E - CV2| <= max(cv2_rel_tol x CV2, cv2_abs_fj); returns the failures.
proc hapw::cv2_check {e cv2} {
    set lim [expr {max([spec cv2_rel_tol] * abs($cv2), [spec cv2_abs_fj])}]
    if {![string is double -strict $e] || ![string is double -strict $cv2] || abs($e - $cv2) > $lim} {
        return [list "supply energy $e fJ a cycle against sum C*V^2 $cv2 fJ: off by more than $lim fJ"]
    }
    return {}
}
