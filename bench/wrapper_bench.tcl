#!/usr/bin/env tclsh
# Hapcel independent wrapper bench: re-simulates a routed wrapper's extraction
# with the deck bench/wrapper.sp (written from the circuit, .measure only) and
# compares energy, delay and GC width with the wrapper's row (wrapper/run.tcl).  No
# code of wrapper/ is used: the extraction is read here, included as Magic
# wrote it (the MOS cards get the spec's `extracted pre_layout`, nothing else
# changes), its top subcircuit instantiated with its own port order, and the
# flops' clock net (GC) measured where it is, inside the instance.
#
#   tclsh bench/wrapper_bench.tcl -design hapw_a_4x16 ?-design ...? ?-corner typ?
#                                 ?-row FILE? ?-pex FILE? ?-jobs N? ?-cached 1?
#
#   -design  one or more designs (hapw_<kind>_<ctl>x<data>); several run side
#            by side, one ngspice thread each
#   -row     the row to compare (one design only); default
#            build/wrapper/<design>/<corner>/row.tcl
#   -pex     the extraction (one design only); default
#            build/wrapper/<design>/layout/pex/<design>.pex.spice
#   -cached  compare against the last measurement of the same extraction,
#            deck and spec (build/wrapper_bench/<design>/<corner>/meas.tcl)
#            instead of simulating; an absent or stale one is a failure
#
# Prints each figure, bench against row, and their difference; exits 1 when
# one differs by more than spec `wrapper agree` (relative to the bench) or
# when anything is missing: the row, a figure, a number, an ngspice run, an
# edge in a measured event.  Exit 2: a bad option.
#
# From Tcl: source it, then
#   set m [wbench::measure {DESIGN ...} CORNER JOBS]   ;# dict DESIGN -> figures
#   wbench::compare [dict get $m DESIGN] ROWFILE DESIGN CORNER   ;# raises on a miss
namespace eval wbench {
    variable self [file normalize [info script]]
    variable here [file dirname $self]
    variable root [file dirname $here]
    # the figures compared: row key -> unit
    variable figures {energy_fj fJ/cycle delay_ps ps gc_width_mean_ps ps}
    # the bench's own times (ns): reset released, then the first event with
    # a nanosecond for the flops' recovery; the warmup events leave the
    # reset state behind before anything is measured
    variable trst 0.5
    variable t0 1.5
    # extractions given by -pex, design -> file (default: the wrapper flow's)
    variable pex {}
}
# spec, kit path, pool, spiceinit, prep_netlist, kit_extraction
source [file join $wbench::root sim common.tcl]

proc wbench::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc wbench::spit {f text} { file mkdir [file dirname $f]; set h [open $f w]; puts -nonewline $h $text; close $h }
proc wbench::wspec {key} { return [dict get $::hapspec wrapper $key] }

# design NAME -> {kind ctl data}
proc wbench::design_size {design} {
    if {![regexp {^hapw_([a-z0-9]+)_(\d+)x(\d+)$} $design -> kind ctl data]} {
        error "design '$design' is not hapw_<kind>_<ctl>x<data>"
    }
    return [list $kind $ctl $data]
}
proc wbench::pex_file {design} {
    variable root; variable pex
    if {[dict exists $pex $design]} { return [dict get $pex $design] }
    return [file join $root build wrapper $design layout pex $design.pex.spice]
}
proc wbench::dir {design corner} {
    variable root
    return [file join $root build wrapper_bench $design $corner]
}

# cards TEXT: the SPICE cards, continuation lines joined, blanks and
# comments dropped
proc wbench::cards {text} {
    set out {}
    foreach l [split [string map {"\r" ""} $text] \n] {
        set l [string trim $l]
        if {[string match +* $l]} {
            if {[llength $out]} { lset out end "[lindex $out end] [string range $l 1 end]" }
        } elseif {$l ne "" && ![string match {[*$]*} $l]} {
            lappend out $l
        }
    }
    return $out
}
# nodes WORDS: WORDS less the name=value parameters
proc wbench::nodes {words} { return [lmap w $words {expr {[string match *=* $w] ? [continue] : $w}}] }

# extraction TEXT: dict ports SUBCKT -> port list, top -> the last
# subcircuit (Magic writes the cells first), insts -> the top subcircuit's
# instances {name cell nets}
proc wbench::extraction {text} {
    set ports [dict create]; set insts [dict create]; set cur ""; set top ""
    foreach c [cards $text] {
        set w [regexp -all -inline {\S+} $c]
        switch -regexp -- [string tolower [lindex $w 0]] {
            {^\.subckt$} { set cur [lindex $w 1]; set top $cur; dict set ports $cur [nodes [lrange $w 2 end]]
                           dict set insts $cur {} }
            {^\.ends} { set cur "" }
            {^x} {
                if {$cur eq ""} continue
                set n [nodes $w]
                dict lappend insts $cur [list [lindex $n 0] [lindex $n end] [lrange $n 1 end-1]]
            }
        }
    }
    if {$top eq ""} { error "no subcircuit in the extraction" }
    return [dict create ports $ports top $top insts [dict get $insts $top]]
}
# gc_net EX: the net on the CLK pin of every flop (an instance of a
# subcircuit with a CLK port) in the top subcircuit; one net, else an error
proc wbench::gc_net {ex} {
    set nets {}; set count 0
    foreach i [dict get $ex insts] {
        lassign $i name cell conn
        if {![dict exists $ex ports $cell]} continue
        set k [lsearch -exact [dict get $ex ports $cell] CLK]
        if {$k < 0} continue
        if {[llength $conn] != [llength [dict get $ex ports $cell]]} {
            error "$name: [llength $conn] nets for $cell's [llength [dict get $ex ports $cell]] ports"
        }
        dict set nets [lindex $conn $k] 1
        incr count
    }
    if {[dict size $nets] != 1} { error "$count flops clocked by [dict size $nets] nets ([dict keys $nets]), want one" }
    return [list [lindex [dict keys $nets] 0] $count]
}

# ---- the deck ----------------------------------------------------------------
# expand TEMPLATE SUBST EVENTS: bench/wrapper.sp with SUBST (string map
# pairs) and its event block once per event of EVENTS (@K@ the event)
proc wbench::expand {tpl subst events} {
    if {![regexp {^(.*\n)\*\{event\n(.*\n)\*\}event\n(.*)$} $tpl -> head block tail]} {
        error "bench/wrapper.sp has no *{event ... *}event block"
    }
    set body ""
    foreach k $events { append body [string map [list @K@ $k] $block] }
    return [string map $subst "$head$body$tail"]
}

# ns TIME: a deck time with its unit
proc wbench::ns {t} { return [format %.6gn $t] }

# prepare DESIGN CORNER DIR: writes DIR/wrapper.inc and the netlists it
# includes; returns {dir deck facts} with facts the event times and the
# fingerprint
proc wbench::prepare {design corner dir} {
    variable here; variable self; variable trst; variable t0
    lassign [design_size $design] kind ctl data
    set pex [pex_file $design]
    if {![file exists $pex]} { error "$design: no extraction $pex (tclsh wrapper/run.tcl [string toupper $kind] -ctl $ctl -data $data)" }
    file delete -force $dir
    file mkdir $dir
    hapsim::spiceinit $dir
    set ex [extraction [slurp $pex]]
    set top [dict get $ex top]
    if {$top ne $design} { error "the extraction's top subcircuit is $top, not $design" }
    lassign [gc_net $ex] gc nflops
    if {$nflops < $data + 1} { error "$design: $nflops flops on GC, want $data data flops and Cout's" }

    # the bench node of each port: every port must be one the bench drives,
    # loads or supplies, and every one of those must be a port
    set want [list cout rst_n vdd vss]
    for {set j 0} {$j < $ctl} {incr j} { lappend want cin$j }
    for {set i 0} {$i < $data} {incr i} { lappend want din$i dout$i }
    set ports [dict get $ex ports $top]
    set lower [lmap p $ports {string tolower $p}]
    if {[lsort $lower] ne [lsort $want]} {
        error "$top's ports {$ports} are not {$want}"
    }
    set xw "Xw [lmap p $lower {expr {$p eq "vss" ? 0 : $p}}] $top"

    # netlists: the MOS cards switched to the spec's pre_layout, no other edit
    set pl [dict get $::hapspec extracted pre_layout]
    hapsim::prep_netlist $pex [file join $dir $design.spice] $pl
    hapsim::prep_netlist [hapsim::kit_extraction sg13g2_buf_1] [file join $dir buf.spice] $pl
    # what is included is the extraction card for card but for pre_layout
    set bare {{f} {
        lmap c [wbench::cards [wbench::slurp $f]] {join [regexp -all -inline {\S+} [regsub -all {\s+pre_layout=\S+} $c ""]]}
    }}
    if {[apply $bare $pex] ne [apply $bare [file join $dir $design.spice]]} {
        error "$design: the prepared netlist differs from the extraction beyond pre_layout"
    }
    set bex [extraction [slurp [file join $dir buf.spice]]]
    set bports [dict get $bex ports sg13g2_buf_1]

    set c [dict get $::hapspec corners $corner]
    set lib [file join $hapsim::kit libs.tech ngspice models cornerMOSlv.lib]
    set inc [list "* $design at $corner: written by bench/wrapper_bench.tcl" \
        ".lib $lib [dict get $c mos]" ".temp [dict get $c temp]" \
        ".include buf.spice" ".include $design.spice" \
        ".param vdd=[dict get $c vdd] in_slew=[ns [wspec in_slew]] per=[ns [wspec period]]\
                stagger=[ns [wspec stagger]] warmup=[wspec warmup] nmeas=[wspec measured]\
                tmax=[ns [wspec tmax]] t0=[ns $t0] trst=[ns $trst]" \
        $xw]
    # an input: an ideal source into one kit buffer on the drivers' supply
    set buf {{name src node} {
        upvar bports bports
        set conn [dict create A $src X $node VDD vdd_in VSS 0]
        return "Xb$name [lmap p $bports {dict get $conn $p}] sg13g2_buf_1"
    }}
    # square waves of period 2 per: a Cin rises at event 0 and toggles at
    # every event; Din[i] starts at i mod 2 and toggles at every event (the
    # bits alternate: the next event's word is every bit inverted)
    set up "0 {vdd}"; set down "{vdd} 0"
    for {set j 0} {$j < $ctl} {incr j} {
        lappend inc "Vcin$j src_cin$j 0 PULSE($up {t0 + $j * stagger - ramp / 2} {ramp} {ramp} {per - ramp} {2 * per})" \
            [apply $buf cin$j src_cin$j cin$j]
    }
    set load [expr {[wspec load] * 1e3}]
    for {set i 0} {$i < $data} {incr i} {
        set lv [expr {$i % 2 ? $down : $up}]
        lappend inc "Vdin$i src_din$i 0 PULSE($lv {t0 - ramp / 2} {ramp} {ramp} {per - ramp} {2 * per})" \
            [apply $buf din$i src_din$i din$i] "Cdout$i dout$i 0 ${load}f"
    }
    lappend inc "Ccout cout 0 ${load}f" \
        "Vrst src_rst 0 PWL(0 0 {trst - ramp / 2} 0 {trst + ramp / 2} {vdd})" [apply $buf rst src_rst rst_n]
    spit [file join $dir wrapper.inc] "[join $inc \n]\n"

    set warmup [wspec warmup]; set nmeas [wspec measured]
    if {$nmeas % 2} { error "spec wrapper measured is $nmeas: whole two-phase cycles need an even count" }
    set events {}
    for {set k $warmup} {$k < $warmup + $nmeas} {incr k} { lappend events $k }
    set deck [expand [slurp [file join $here wrapper.sp]] \
                  [list @CIN@ cin[expr {$ctl - 1}] @DOUT@ dout[expr {$data - 1}] @GC@ xw.$gc] $events]
    # what a measurement depends on: the extraction, the buffer, the deck
    # and its include (the spec's values, the corner, the kit path)
    set fp [exec sha256sum << [join [list [slurp $pex] [slurp [file join $dir buf.spice]] $deck \
                                           [slurp [file join $dir wrapper.inc]] [slurp $self]] \n]]
    set facts [dict create design $design corner $corner pex $pex gc $gc flops $nflops \
                   events $events t0 $t0 per [wspec period] fingerprint [lindex $fp 0]]
    return [list $dir $deck $facts]
}

# ---- measuring ---------------------------------------------------------------
# log_values LOG: the .measure results ngspice printed, name -> value
proc wbench::log_values {log} {
    set res [dict create]
    foreach l [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)} $l -> n v]} { dict set res [string tolower $n] $v }
    }
    return $res
}
proc wbench::number {v} {
    return [expr {[string is double -strict $v] && $v == $v && abs($v) < 1e300}]
}
# figures LOG FACTS: the bench's figures from the run's measures; every
# edge of every measured event must lie in that event's period
proc wbench::figures {log facts} {
    set m [log_values $log]
    set get {{m name} {
        if {![dict exists $m $name] || ![wbench::number [dict get $m $name]]} {
            error "no number for .measure $name in the ngspice log"
        }
        return [dict get $m $name]
    }}
    set per [dict get $facts per]; set t0 [dict get $facts t0]
    set delays {}; set widths {}; set bad {}
    foreach k [dict get $facts events] {
        set a [expr {($t0 + ($k - 0.25) * $per) * 1e-9}]; set b [expr {$a + $per * 1e-9}]
        foreach n {tcin tdout gcr gcf} {
            set t [apply $get $m ${n}_$k]
            if {$t < $a || $t > $b} { lappend bad "event $k: $n at [format %.4g $t] s, outside its period" }
        }
        set d [expr {[apply $get $m dly_$k] * 1e12}]; set w [expr {[apply $get $m gcw_$k] * 1e12}]
        if {$d <= 0} { lappend bad "event $k: Dout before Cin ([format %.1f $d] ps)" }
        if {$w <= 0} { lappend bad "event $k: GC falls before it rises" }
        lappend delays $d; lappend widths $w
    }
    set e [apply $get $m energy_fj]
    if {$e <= 0} { lappend bad "energy $e fJ: the wrapper gave charge back" }
    if {[llength $bad]} { error "[dict get $facts design]: [join $bad {; }]" }
    return [dict merge $facts [dict create energy_fj $e delay_ps [tcl::mathfunc::max {*}$delays] \
        gc_width_mean_ps [expr {[tcl::mathop::+ {*}$widths] / double([llength $widths])}] \
        delays_ps $delays widths_ps $widths]]
}

# measure DESIGNS CORNER ?JOBS?: simulates each design once (side by side,
# one ngspice thread each) and keeps the figures in DIR/meas.tcl; returns
# dict design -> figures
proc wbench::measure {designs corner {jobs ""}} {
    set runs {}; set facts {}
    foreach d $designs {
        lassign [prepare $d $corner [dir $d $corner]] dir deck f
        lappend runs [list $dir wrapper $deck]
        dict set facts $d $f
    }
    set t0 [clock milliseconds]
    set logs [hapsim::pool $runs [expr {min([hapsim::jobs $jobs], [llength $runs])}] -fail {exit log}]
    set out {}
    foreach d $designs {
        set dir [dir $d $corner]
        set m [figures [dict get $logs $dir/wrapper] [dict get $facts $d]]
        dict set m runtime_s [string trim [slurp [file join $dir wrapper.runtime]]]
        hapsim::save_result [file join $dir meas.tcl] $m
        dict set out $d $m
    }
    return $out
}
# cached DESIGN CORNER: the last measurement, if it is of the extraction,
# deck and spec as they are now (the deck is made again, in a folder of its
# own, for its fingerprint)
proc wbench::cached {design corner} {
    set f [file join [dir $design $corner] meas.tcl]
    if {![file exists $f]} { error "$design $corner: no measurement to reuse ($f): run without -cached" }
    set m [slurp $f]
    set tmp [file join [file dirname [dir $design $corner]] $corner.check[pid]]
    set rc [catch {prepare $design $corner $tmp} res]
    file delete -force $tmp
    if {$rc} { error $res }
    if {![dict exists $m fingerprint] || [dict get [lindex $res 2] fingerprint] ne [dict get $m fingerprint]} {
        error "$design $corner: the kept measurement is of another extraction, deck or spec: run without -cached"
    }
    return $m
}

# ---- comparing ---------------------------------------------------------------
# compare MEAS ROWFILE DESIGN CORNER: prints each figure, bench against row;
# raises naming every figure that is missing, not a number or off by more
# than spec `wrapper agree`, and a row of another wrapper, size or corner
proc wbench::compare {meas rowfile design corner} {
    variable figures
    set agree [wspec agree]
    if {![file exists $rowfile]} { error "$design $corner: no row $rowfile" }
    if {[catch {set row [slurp $rowfile]; dict size $row}]} { error "$design $corner: $rowfile is not a row dict" }
    lassign [design_size $design] kind ctl data
    set bad {}
    foreach {key want} [list wrapper [string toupper $kind] ctl $ctl data $data corner $corner] {
        if {![dict exists $row $key] || ![string equal -nocase [dict get $row $key] $want]} {
            lappend bad "$key: row has '[expr {[dict exists $row $key] ? [dict get $row $key] : {(none)}}]', want $want"
        }
    }
    puts [format "wrapper bench: %s %s (row %s)" $design $corner $rowfile]
    foreach {key unit} $figures {
        set b [dict get $meas $key]
        if {![dict exists $row $key]} {
            lappend bad "$key: missing from the row"
            puts [format "  %-17s bench %10.2f  row %10s" $key $b (missing)]
            continue
        }
        set r [dict get $row $key]
        if {![number $r]} {
            lappend bad "$key: row has '$r', not a number"
            puts [format "  %-17s bench %10.2f  row %10s" $key $b '$r']
            continue
        }
        set d [expr {($r - $b) / double($b)}]
        set ok [expr {abs($d) <= $agree}]
        puts [format "  %-17s bench %10.2f  row %10.2f %-8s diff %+7.2f %%  %s" $key $b $r $unit \
                  [expr {100 * $d}] [expr {$ok ? "ok" : "OFF (limit [expr {100 * $agree}] %)"}]]
        if {!$ok} {
            lappend bad [format "%s: row %.2f vs bench %.2f %s (%+.1f %%, limit %g %%)" $key $r $b $unit [expr {100 * $d}] [expr {100 * $agree}]]
        }
    }
    if {[llength $bad]} { error "$design $corner: [join $bad {; }]" }
    return 1
}

# ---- command line ------------------------------------------------------------
proc wbench::main {argv} {
    set designs {}; set corner typ; set row ""; set pex ""; set jobs ""; set cached 0
    foreach {k v} $argv {
        switch -- $k {
            -design { lappend designs {*}$v }
            -corner { set corner $v }
            -row { set row $v }
            -pex { set pex [file normalize $v] }
            -jobs { set jobs $v }
            -cached { set cached $v }
            default { puts stderr "wrapper bench: unknown option $k"; return 2 }
        }
    }
    if {[llength $argv] % 2 || ![llength $designs] || (($row ne "" || $pex ne "") && [llength $designs] != 1)
        || ![dict exists $::hapspec corners $corner] || ![string is boolean -strict $cached]} {
        puts stderr "usage: tclsh bench/wrapper_bench.tcl -design D ?-design D ...? ?-corner C? ?-row FILE? ?-pex FILE? (one design) ?-jobs N? ?-cached 1?"
        return 2
    }
    if {$pex ne ""} { dict set wbench::pex [lindex $designs 0] $pex }
    if {[catch {
        if {$cached} {
            set m [dict create]
            foreach d $designs { dict set m $d [cached $d $corner] }
        } else {
            set m [measure $designs $corner $jobs]
        }
    } err]} {
        puts stderr "wrapper bench: $err"
        return 1
    }
    set rc 0
    foreach d $designs {
        set f [expr {$row ne "" ? $row : [file join $wbench::root build wrapper $d $corner row.tcl]}]
        if {!$cached} { puts "wrapper bench: $d $corner ngspice [dict get $m $d runtime_s] s" }
        if {[catch {compare [dict get $m $d] $f $d $corner} err]} {
            puts "wrapper bench: FAIL $err"
            set rc 1
        }
    }
    return $rc
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    exit [wbench::main $argv]
}
