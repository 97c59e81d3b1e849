# Hapcel independent Liberty bench: re-simulates every cell of a Liberty with
# the hand-written decks bench/arc.sp, passive.sp (both on edge.sp) and
# leak.sp (.measure only, no code shared with char/) and checks every kind of
# Liberty figure against them.  What a cell's arcs and states are comes from
# the catalogue (tcl/hap/logic.tcl); what the cell does on each of them comes
# from the simulation.  Delays and transitions of the Liberty are read through
# OpenSTA's own table lookup (report_dcalc, per timing group with its `when`),
# the rest through char/liberty_read.tcl.
#
#   tclsh bench/bench.tcl ?-lib FILE? ?-corner typ|slow|fast? ?-cells {...}?
#                         ?-views DIR? ?-work DIR? ?-jobs N?
#
# or, from Tcl: source it, then
#   set m [bench::measure CORNERS {CELL NETLIST ...} WORK JOBS]  ;# simulate once
#   bench::check LIBFILE CORNER [dict get $m CORNER] WORK       ;# raises on any miss
#
# Points: each table's four corners and its centre, the simulation at those
# exact index points: arcs (slew, load) index (0,0) (0,6) (6,0) (6,6) (3,3);
# passive edges (1-D tables at the first load) slew index 0, 3, 6.  Each
# edge starts from a state the cell was just driven into; a passive edge
# also from its state after a long idle (edge.sp: floating nodes), and its
# figures are then a band the Liberty must lie in, widened by the gate.
namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # the gates, {rel abs} in the Liberty's units (ns, pJ, pF, pW, um2):
    #   timing  delays and transitions at every point (a far-corner value
    #           doubled or halved is 50% off; the bench and char agree
    #           within 1.5% on every cell)
    #   power   internal energy per edge, every point
    #   cap     pin capacitance: the bench's mean of every edge's charge / VDD
    #   range   every edge's charge / VDD inside the stated range, widened
    #           (rel); the edges the Liberty names at the range's ends, run
    #           again from the start it names, load its ends within it
    #   leak    leakage per state and the cell's mean
    #   area    Liberty area against the LEF's SIZE (6 significant digits)
    #   maxtr   the worst output transition at max_capacitance: within
    #           max_transition, and near it where max_capacitance is below the
    #           drive's ceiling (rel)
    #   order   rise/fall order must agree where the bench parts them by more (rel)
    variable tol {
        timing {0.05 0.002}
        power  {0.10 2e-4}
        cap    {0.10 0}
        range  0.05
        leak   {0.05 0}
        area   {1e-5 0}
        maxtr  0.05
        order  0.1
    }
}
source [file join $bench::root sim common.tcl]   ;# spec, catalogue, hapsim::jobs, pool
source [file join $bench::root char liberty_read.tcl]

# ---- the gates ---------------------------------------------------------------
# within NAME MEAS REF REL ABS: MEAS must lie within max(REL*|REF|, ABS) of
# REF; raises otherwise.  MEAS may be a band {LO HI} (an edge run from both
# of its starts, edge.sp): then REF must lie within that of the band.
proc bench::within {name meas ref rel abs} {
    variable seen
    set lo [tcl::mathfunc::min {*}$meas]; set hi [tcl::mathfunc::max {*}$meas]
    set lim [expr {max($rel * abs($ref), $abs)}]
    set d [expr {$ref < $lo ? $lo - $ref : ($ref > $hi ? $ref - $hi : 0.0)}]
    set m [expr {($lo + $hi) / 2.0}]
    lappend seen [list $name $m $ref $d $lim]
    if {$d > $lim} {
        set b [expr {$lo == $hi ? [format %.6g $lo] : [format "%.6g..%.6g" $lo $hi]}]
        error [format "%s: bench %s vs Liberty %.6g (off %.3g, limit %.3g)" $name $b $ref $d $lim]
    }
    return 1
}

# in_range NAME V LO HI MARGIN: V within [LO, HI] widened by MARGIN (relative)
proc bench::in_range {name v lo hi margin} {
    if {$v < $lo * (1.0 - $margin) || $v > $hi * (1.0 + $margin)} {
        error [format "%s: bench %.6g outside the Liberty's %.6g..%.6g (+-%g%%)" $name $v $lo $hi [expr {100 * $margin}]]
    }
    return 1
}

# same_order NAME BR BF LR LF GAP: where the bench's rise and fall differ by
# more than GAP (relative to their mean), the Liberty's must differ the same way
proc bench::same_order {name br bf lr lf gap} {
    if {abs($br - $bf) > $gap * ($br + $bf) / 2.0 && (($br > $bf) != ($lr > $lf))} {
        error [format "%s: bench rise %.4g %s fall %.4g, Liberty rise %.4g fall %.4g" $name $br \
            [expr {$br > $bf ? ">" : "<"}] $bf $lr $lf]
    }
    return 1
}

# at_most NAME V LIMIT REL: V no more than LIMIT widened by REL
proc bench::at_most {name v limit rel} {
    if {$v > $limit * (1.0 + $rel)} {
        error [format "%s: bench %.6g above the limit %.6g (+%g%%)" $name $v $limit [expr {100 * $rel}]]
    }
    return 1
}

# grows NAME ROWS: every row of a delay or transition table must not fall as
# the load grows (a value doubled or halved inside a table breaks it)
proc bench::grows {name rows} {
    set r 0
    foreach row $rows {
        for {set j 1} {$j < [llength $row]} {incr j} {
            if {[lindex $row $j] < [lindex $row $j-1]} {
                error [format "%s: row %d falls with load: %.6g then %.6g" $name $r [lindex $row $j-1] [lindex $row $j]]
            }
        }
        incr r
    }
    return 1
}

# ---- the axes and points -----------------------------------------------------
# the kit's index values: slews, and loads for DRIVE (every load but the
# first DRIVE times the drive-1 one); values in ns and pF
proc bench::slews {} { return [dict get $::hapspec char slews] }
proc bench::loads {drive} {
    set l [dict get $::hapspec char loads]
    return [concat [list [lindex $l 0]] [lmap x [lrange $l 1 end] {expr {$x * $drive}}]]
}
# points KIND -> dict name -> {slew_index load_index}
proc bench::points {kind} {
    set n [llength [slews]]
    set e [expr {$n - 1}]; set c [expr {$n / 2}]
    if {$kind eq "arc"} {
        return [dict create c00 [list 0 0] c0e [list 0 $e] ce0 [list $e 0] cee [list $e $e] mid [list $c $c]]
    }
    return [dict create p0 [list 0 0] pc [list $c 0] pe [list $e 0]]
}

# edges CELL: the catalogue's arcs and passive edges of the cell (those the
# Liberty gives power for: hap::passive_power), each a dict
# pin in from to out others kind id
proc bench::edges {cell} {
    set f [dict get [hap::cell_info $cell] family]
    set out {}
    set passive [expr {[hap::passive_power $f] ? [hap::passive_edges $f] : {}}]
    foreach kind {arc passive} list [list [hap::arcs $f] $passive] {
        foreach e $list {
            dict set e kind $kind
            dict set e id [join [concat [list [dict get $e pin] [dict get $e in]] [lmap {p v} [dict get $e others] {string cat $p $v}]] _]
            lappend out $e
        }
    }
    return $out
}

# ---- running ngspice ---------------------------------------------------------
# rundir DIR INC DECK: DIR holds bench.inc and edge.sp; returns DIR's pool
# run {dir tag deck} of bench/DECK
proc bench::rundir {dir inc deck} {
    variable here
    file mkdir $dir
    hapsim::spiceinit $dir
    set f [open [file join $dir bench.inc] w]; puts $f $inc; close $f
    file copy -force [file join $here edge.sp] [file join $dir edge.sp]
    set f [open [file join $here $deck]]; set text [read $f]; close $f
    return [list $dir [file rootname $deck] $text]
}

# run_logs RUNS JOBS: hapsim::pool's logs, by run folder; a clean run only:
# any ngspice warning fails it.  A deck is run once per process: its text,
# bench.inc's and edge.sp's are the key (measure, range_ends and maxcap give
# some edges again, a walk of one edge is often the driven start, and every
# damaged copy of a Liberty is checked against the same runs); a folder whose
# deck ran in another gets TAG.same naming that folder.
proc bench::run_logs {runs jobs} {
    variable ran
    if {![info exists ran]} { set ran {} }
    set todo {}; set keys {}
    foreach run $runs {
        lassign $run dir tag deck
        set key [list $deck]
        foreach f {bench.inc edge.sp} {
            set h [open [file join $dir $f]]; lappend key [read $h]; close $h
        }
        dict set keys $dir $key
        if {[dict exists $ran $key] || [dict exists $todo $key]} continue
        dict set todo $key $run
    }
    dict for {run log} [hapsim::pool [dict values $todo] [hapsim::jobs $jobs] -fail {exit log warning}] {
        dict set ran [dict get $keys [file dirname $run]] [list [file dirname $run] $log]
    }
    set out {}
    foreach run $runs {
        lassign $run dir tag
        lassign [dict get $ran [dict get $keys $dir]] from log
        if {$from ne $dir} {
            set f [open [file join $dir $tag.same] w]; puts $f $from; close $f
        } elseif {![file exists [file join $dir $tag.log]]} {
            # its own folder made again (maxcap and range_ends clear theirs): the log back
            set f [open [file join $dir $tag.log] w]; puts -nonewline $f $log; close $f
        }
        dict set out $dir $log
    }
    return $out
}

# netlist TEXT NETLIST CELL -> {body ports}: the cell's subcircuit made
# includable (kit MOS cards are subcircuits in ngspice; an extraction's get
# spec.tcl's `extracted pre_layout`, as char/ and sim/ do) and its port order
proc bench::netlist {netlist cell} {
    set f [open $netlist]; set text [read $f]; close $f
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(\[^=\\n\]*?)\\s*(\\S+=.*)?$" $text -> ports]} {
        error "no .subckt $cell in $netlist"
    }
    set extracted [expr {![string match -nocase *.cdl $netlist]}]
    set pl [expr {$extracted && [dict exists $::hapspec extracted pre_layout]
        ? [dict get $::hapspec extracted pre_layout] : ""}]
    set body {}
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^[Mm]} $line]} { set line "X$line" }
        # element names must be unique for ngspice
        if {[regexp {^([A-Za-z]\S*)(.*)$} $line -> el rest]} {
            set k [string tolower $el]
            if {[dict exists $names $k]} { set line "${el}_b[dict incr names $k]$rest" } else { dict set names $k 0 }
        }
        if {$pl ne "" && [regexp -nocase {^X\S*(\s+\S+){4}\s+sg13_[lh]v_[np]mos\M} $line]} {
            regsub -all -nocase {\s+pre_layout=\S+} $line "" line
            append line " pre_layout=$pl"
        }
        lappend body $line
    }
    return [list [join $body \n] [regexp -all -inline {\S+} $ports]]
}

# wrapper CELL PORTS PORTS_OF_DUT CONN EXTRA: `.subckt dut PORTS_OF_DUT`
# around the cell, CONN a dict cell pin (any case) -> wrapper node
proc bench::wrapper {cell ports dutports conn {extra {}}} {
    set nets {}
    foreach p $ports {
        set hit ""
        dict for {k v} $conn { if {[string equal -nocase $k $p]} { set hit $v } }
        if {$hit eq ""} { error "port $p of $cell is not connected" }
        lappend nets $hit
    }
    return [join [concat [list ".subckt dut $dutports" "Xc $nets $cell"] $extra [list .ends]] \n]
}

proc bench::inc {corner body wrap params} {
    set c [dict get $::hapspec corners $corner]
    set inc ".lib cornerMOSlv.lib [dict get $c mos]\n.temp [dict get $c temp]\n$body\n$wrap\n"
    dict for {k v} $params { append inc ".param $k = $v\n" }
    return $inc
}

# lead_in CELL EDGE: the sharp input edge the cell is driven into EDGE's
# state with (edge.sp): {pin state} of a stable state from which one edge
# of pin lands in it, the related pin's own first, then the others in
# catalogue order; "" when no single edge leads there
proc bench::lead_in {cell edge {via ""}} {
    set info [hap::cell_info $cell]
    set f [dict get $info family]
    set o [dict get $info output]
    set to [dict get $edge from]
    set pins [concat [list [dict get $edge pin]] [lsearch -all -inline -not -exact [dict get $info inputs] [dict get $edge pin]]]
    if {$via ne ""} { set pins [list $via] }
    foreach q $pins {
        foreach z {0 1} {
            set s [dict replace $to $q [expr {![dict get $to $q]}] $o $z]
            if {$s ni [hap::stable_states $f]} continue
            if {[dict get [hap::step $f $s $q] to] eq $to} { return [list $q $s] }
        }
    }
    return ""
}

# edge_run: the run folder of one edge of CELL at one point, VARIANT
# driven (after its lead-in), idle (edge.sp) or walked (bench::walk)
proc bench::edge_run {dir corner cell nl edge slew load {variant driven}} {
    set info [hap::cell_info $cell]
    set c [dict get $::hapspec corners $corner]
    set ch [dict get $::hapspec char]
    set vdd [dict get $c vdd]
    lassign $nl body ports
    set pin [dict get $edge pin]
    set o [dict get $info output]
    set from [dict get $edge from]
    lassign [expr {$variant eq "driven" ? [lead_in $cell $edge]
                   : ([string match after_* $variant] ? [lead_in $cell $edge [string range $variant 6 end]] : "")}] q start
    if {[string match after_* $variant] && $q eq ""} { error "bench $cell: no lead-in by [string range $variant 6 end] into [dict get $edge id]" }
    if {$q eq ""} { set start $from }
    set steps {}
    if {$variant eq "walked"} {
        lassign [walk $cell $edge] start steps
        if {$start eq "none"} { error "bench $cell: no walk into [dict get $edge id]" }
    }
    set conn [dict create $o z $pin p VDD vdd VSS vss]
    set extra {}
    dict for {other v} [dict get $edge others] {
        dict set conn $other n_$other
        set v0 [expr {[dict get $start $other] * $vdd}]
        set v1 [expr {$v * $vdd}]
        # written alike in every variant (a constant as one point, the first
        # step at tpre), so that a walk of one step from the lead-in's start,
        # or of none from the idle one, is that run's deck (run_logs runs it once)
        set pts [list 0 $v0]
        if {$variant ne "walked"} {
            if {$v1 != $v0} { lappend pts {{tpre}} $v0 {{tpre+rpre}} $v1 }
            lappend extra "V_$other n_$other vss pwl([join $pts])"
            continue
        }
        # walked: each step one sharp edge, lsettle after the one before
        set x $v0
        set k 0
        foreach p $steps {
            if {$p eq $other} {
                set y [expr {$vdd - $x}]
                set t [expr {$k ? "tpre+$k*lsettle" : "tpre"}]
                lappend pts "{$t}" $x "{$t+rpre}" $y
                set x $y
            }
            incr k
        }
        lappend extra "V_$other n_$other vss pwl([join $pts])"
    }
    set wrap [wrapper $cell $ports "z p vdd vss" $conn $extra]
    set p0 [expr {[dict get $from $pin] * $vdd}]
    set lead [expr {$variant eq "walked" ? [llength $steps] : ($q ne "")}]
    set params [dict create vdd $vdd slew ${slew}n spre [lindex [slews] 0]n lead $lead cl ${load}p \
        drive [dict get $info drive] pp [expr {[dict get $start $pin] * $vdd}] p0 $p0 p1 [expr {$vdd - $p0}] \
        z0 [expr {[dict get $start $o] * $vdd}] \
        slew_lo [dict get $ch slew_lo] slew_hi [dict get $ch slew_hi] th [dict get $ch delay_th]]
    # the time step (edge.sp)
    set st [dict get $::hapspec bench]
    foreach k {reltol chgtol trtol step_div} { dict set params $k [dict get $st $k] }
    dict set params step_floor [dict get $st step_floor]p
    return [rundir $dir [inc $corner $body $wrap $params] [expr {[dict get $edge kind] eq "arc" ? "arc.sp" : "passive.sp"}]]
}

proc bench::leak_run {dir corner cell nl state} {
    set info [hap::cell_info $cell]
    set vdd [dict get $::hapspec corners $corner vdd]
    lassign $nl body ports
    set conn [dict create [dict get $info output] z VDD vdd VSS vss]
    foreach p [dict get $info inputs] { dict set conn $p [expr {[dict get $state $p] ? "hi" : "vss"}] }
    set wrap [wrapper $cell $ports "z hi vdd vss" $conn]
    set params [dict create vdd $vdd z0 [expr {[dict get $state [dict get $info output]] * $vdd}]]
    return [rundir $dir [inc $corner $body $wrap $params] leak.sp]
}

proc bench::measures {text} {
    set m {}
    foreach line [split $text \n] {
        if {[regexp {^(\w+)\s+=\s+(\S+)} $line -> k v] && [string is double -strict $v]} {
            dict set m $k $v
        }
    }
    return $m
}

# ---- measuring ---------------------------------------------------------------
# measure CORNERS CELLS WORK JOBS: CELLS a dict cell -> netlist.  Simulates
# every edge of every cell at its points and every stable state, all in one
# pool of JOBS; returns dict corner -> cell -> results (SI units):
#   cell corner vdd drive nl (netlist text and ports) work
#   edges: id -> the edge dict plus pts: point -> variant (driven, idle, walked;
#          driven alone where no lead-in exists) -> dict
#          z0 z1 zmin zmax (V), dir (rise|fall|none: what the output did),
#          e (J: internal energy), c (F: the pin's charge / VDD),
#          and for arcs d tr (s)
#   leak: state -> W
proc bench::measure {corners cells work {jobs ""}} {
    set runs {}
    set res {}
    set nls {}
    dict for {cell netlist} $cells {
        # one read: every deck sees the same netlist
        dict set nls $cell [netlist $netlist $cell]
    }
    foreach corner $corners {
        dict for {cell netlist} $cells {
            set info [hap::cell_info $cell]
            set nl [dict get $nls $cell]
            set d [file join $work $corner $cell]
            file delete -force $d
            foreach e [edges $cell] {
                dict for {pt ij} [points [dict get $e kind]] {
                    lassign $ij i j
                    foreach v [variants $cell $e] {
                        lappend runs [edge_run [file join $d [dict get $e id]_${pt}_$v] $corner $cell $nl $e \
                            [lindex [slews] $i] [lindex [loads [dict get $info drive]] $j] $v]
                    }
                }
            }
            foreach s [hap::stable_states [dict get $info family]] {
                lappend runs [leak_run [file join $d leak_[join [dict values $s] {}]] $corner $cell $nl $s]
            }
        }
    }
    set outs [run_logs $runs $jobs]
    foreach corner $corners {
        set vdd [dict get $::hapspec corners $corner vdd]
        dict for {cell netlist} $cells {
            set info [hap::cell_info $cell]
            set o [dict get $info output]
            set d [file join $work $corner $cell]
            set r [dict create cell $cell corner $corner vdd $vdd drive [dict get $info drive] \
                nl [dict get $nls $cell] work $work edges {} leak {}]
            foreach e [edges $cell] {
                set id [dict get $e id]
                dict for {pt ij} [points [dict get $e kind]] {
                    foreach v [variants $cell $e] {
                        set m [measures [dict get $outs [file join $d ${id}_${pt}_$v]]]
                        dict set e pts $pt $v [derive $m $vdd $e "$corner $cell $id $pt $v"]
                    }
                }
                dict set r edges $id $e
            }
            foreach s [hap::stable_states [dict get $info family]] {
                set m [measures [dict get $outs [file join $d leak_[join [dict values $s] {}]]]]
                foreach k {idd ihi zop} {
                    if {![dict exists $m $k]} { error "bench $corner $cell leak $s: measure $k missing" }
                }
                if {abs([dict get $m zop] - [dict get $s $o] * $vdd) > 0.05 * $vdd} {
                    error "bench $corner $cell leak state $s: $o settled at [dict get $m zop]"
                }
                dict set r leak $s [expr {-$vdd * ([dict get $m idd] + [dict get $m ihi])}]
            }
            dict set res $corner $cell $r
        }
    }
    return $res
}

# variants CELL EDGE: the starts an edge is run from (edge.sp): driven;
# for a passive edge idle too; for an arc walked too where a walk exists
proc bench::variants {cell edge} {
    if {[dict get $edge kind] eq "arc"} {
        return [expr {[walk $cell $edge] eq "none" ? {driven} : {driven walked}}]
    }
    return [expr {[lead_in $cell $edge] eq "" ? {driven} : {driven idle}}]
}
# walk CELL EDGE: the walked start of an arc: from the DC operating point
# with the related pin at its value before the edge and every other input
# low, the other inputs' shortest sequence of single edges (breadth first,
# catalogue order) into the edge's state -- the related pin waits there as
# the last arrival does in use.  Returns {start pins}, or "none".  It serves
# the arc's energy and timing bands (the pin's capacitance keeps to the
# driven and idle starts, the Liberty's range to char's edges).  An arc's
# energy depends on what the cell's floating nodes hold, and a lead-in from
# a neighbour's DC point leaves them where leakage put them: in
# hap_arrdet4_1 the OAI's p-stack node between sb and o, left low by an
# arrival and charged when S rises, costs 0.5 fJ in a 2 fJ edge.
proc bench::walk {cell edge} {
    set info [hap::cell_info $cell]
    set f [dict get $info family]
    set o [dict get $info output]
    set pin [dict get $edge pin]
    set to [dict get $edge from]
    set in {}
    foreach p [dict get $info inputs] { dict set in $p [expr {$p eq $pin ? [dict get $to $p] : 0}] }
    set start [dict merge $in [list $o [hap::settle $f $in 0]]]
    set queue [list [list $start {}]]
    set seen [dict create $start 1]
    while {[llength $queue]} {
        lassign [lindex $queue 0] st path
        set queue [lrange $queue 1 end]
        if {$st eq $to} { return [list $start $path] }
        foreach p [dict get $info inputs] {
            if {$p eq $pin} continue
            set nx [dict get [hap::step $f $st $p] to]
            if {[dict exists $seen $nx]} continue
            dict set seen $nx 1
            lappend queue [list $nx [concat $path [list $p]]]
        }
    }
    return none
}
# band E PT KEY: {lo hi} of figure KEY of edge E at point PT over its variants
proc bench::band {e pt key} {
    set xs [lmap {v f} [dict get $e pts $pt] {dict get $f $key}]
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# derive M VDD EDGE NAME: one run's measures -> the bench's figures (SI)
proc bench::derive {m vdd edge name} {
    set keys {zpre zend zmax zmin qdd qload qp}
    if {[dict get $edge kind] eq "arc"} { lappend keys tin tout tlo thi }
    foreach k $keys {
        if {![dict exists $m $k]} { error "bench $name: measure $k missing" }
    }
    set z0 [dict get $m zpre]; set z1 [dict get $m zend]
    set dir [expr {$z0 < 0.1 * $vdd && $z1 > 0.9 * $vdd ? "rise" :
        $z0 > 0.9 * $vdd && $z1 < 0.1 * $vdd ? "fall" : "none"}]
    set d [dict create z0 $z0 z1 $z1 zmin [dict get $m zmin] zmax [dict get $m zmax] dir $dir]
    if {[dict get $edge kind] eq "arc"} {
        dict set d d [expr {[dict get $m tout] - [dict get $m tin]}]
        dict set d tr [expr {abs([dict get $m thi] - [dict get $m tlo])}]
    }
    # internal energy: the supply's, less the share that charged the load
    # from VDD (on a rising output)
    set eload [expr {$vdd * max(0.0, [dict get $m qload])}]
    dict set d e [expr {-$vdd * [dict get $m qdd] - $eload}]
    dict set d c [expr {abs([dict get $m qp]) / $vdd}]
    return $d
}

# maxcap R CAP JOBS: every arc of R's cell at the largest slew and load CAP
# (pF), from the idle start (only the transition is wanted); returns dict
# id -> derived figures
proc bench::maxcap {r cap jobs} {
    set cell [dict get $r cell]; set corner [dict get $r corner]
    set d [file join [dict get $r work] $corner $cell maxcap_$cap]
    file delete -force $d
    set runs {}
    dict for {id e} [dict get $r edges] {
        if {[dict get $e kind] ne "arc"} continue
        lappend runs [edge_run [file join $d $id] $corner $cell [dict get $r nl] $e [lindex [slews] end] $cap idle]
    }
    set outs [run_logs $runs $jobs]
    set out {}
    dict for {id e} [dict get $r edges] {
        if {[dict get $e kind] ne "arc"} continue
        dict set out $id [derive [measures [dict get $outs [file join $d $id]]] [dict get $r vdd] $e \
            "$corner $cell $id at max_capacitance"]
    }
    return $out
}

# cap_ends TEXT CELL: the Liberty comments naming the edges at the ends of
# each input pin's capacitance ranges (char/liberty_write.tcl writes them
# beside the ranges): dict pin -> dir -> lo|hi -> dict value from (a state
# dict, the output too) start (idle|measured) slew load (table indices).
# A cell with none, or a comment that does not read, is an error.
proc bench::cap_ends {text cell} {
    set at [string first "cell ($cell)" $text]
    if {$at < 0} { error "$cell: no cell group" }
    set next [string first "\n  cell (" $text [expr {$at + 1}]]
    set block [string range $text $at [expr {$next < 0 ? "end" : $next}]]
    set out {}
    set pin ""
    foreach line [split $block \n] {
        if {[regexp {^\s*pin \((\w+)\)} $line -> pin]} continue
        if {![string match "*_capacitance_range ends:*" $line]} continue
        set num {([-0-9.eE+]+)}
        set end "$num from (\\S+), (idle|measured|after \\w+ (?:rise|fall)) start, slew (\\d+) load (\\d+)"
        if {![regexp "^\\s*/\\* (rise|fall)_capacitance_range ends: low $end; high $end \\*/\\s*$" $line \
                -> dir lv lf ls li lj hv hf hs hi hj]} {
            error "$cell pin $pin: an ends comment that does not read: [string trim $line]"
        }
        foreach {k v f st i j} [list lo $lv $lf $ls $li $lj hi $hv $hf $hs $hi $hj] {
            set state {}
            foreach term [split $f &] {
                if {[string index $term 0] eq "!"} { dict set state [string range $term 1 end] 0 } else { dict set state $term 1 }
            }
            dict set out $pin $dir $k [dict create value $v from $state start $st slew $i load $j]
        }
    }
    if {![dict size $out]} { error "$cell: no capacitance range ends named" }
    return $out
}
# end_edge CELL PIN DIR FROM: the catalogue's edge of PIN going DIR from
# state FROM (arcs and passive edges alike), as bench::edges makes them
proc bench::end_edge {cell pin dir from} {
    set f [dict get [hap::cell_info $cell] family]
    set o [dict get [hap::cell_info $cell] output]
    foreach kind {arc passive} list [list [hap::arcs $f] [hap::passive_edges $f]] {
        foreach e $list {
            if {[dict get $e pin] ne $pin || [dict get $e in] ne $dir} continue
            set same 1
            dict for {p v} $from { if {![dict exists $e from $p] || [dict get $e from $p] != $v} { set same 0 } }
            if {!$same} continue
            dict set e kind $kind
            dict set e id [join [concat [list $pin $dir] [lmap {p v} [dict get $e others] {string cat $p $v}]] _]
            return $e
        }
    }
    error "$cell: no edge of $pin going $dir from [hap::when $from] in the catalogue"
}
# range_ends R ENDS JOBS: each named end's edge simulated by the bench's own
# deck at its point: from the DC point for an idle start, else from each of
# the bench's starts (a band: the cell's floating nodes hold what came
# before); returns dict pin -> dir -> lo|hi -> {band {LO HI} in pF-free SI}
proc bench::range_ends {r ends jobs} {
    set cell [dict get $r cell]; set corner [dict get $r corner]
    set drive [dict get $r drive]
    set d [file join [dict get $r work] $corner $cell cap_ends]
    file delete -force $d
    set runs {}; set plan {}
    dict for {pin bydir} $ends {
        dict for {dir byk} $bydir {
            dict for {k end} $byk {
                set e [end_edge $cell $pin $dir [dict get $end from]]
                # char's start again: the DC point, or a lead-in by the pin
                # whose edge came last in char's walk
                set st [dict get $end start]
                if {$st eq "idle"} {
                    set vs {idle}
                } elseif {[regexp {^after (\w+) } $st -> q]} {
                    set vs [list after_$q]
                } else {
                    error "$cell pin $pin $dir $k end: start '$st' cannot be given again"
                }
                foreach v $vs {
                    set run [file join $d ${pin}_${dir}_${k}_$v]
                    lappend runs [edge_run $run $corner $cell [dict get $r nl] $e \
                        [lindex [slews] [dict get $end slew]] [lindex [loads $drive] [dict get $end load]] $v]
                    dict lappend plan [list $pin $dir $k] [list $run $e $v]
                }
            }
        }
    }
    set outs [run_logs $runs $jobs]
    set res {}
    dict for {key list} $plan {
        set cs [lmap x $list {
            lassign $x run e v
            dict get [derive [measures [dict get $outs $run]] [dict get $r vdd] $e "$corner $cell [file tail $run]"] c
        }]
        dict set res {*}$key [list [tcl::mathfunc::min {*}$cs] [tcl::mathfunc::max {*}$cs]]
    }
    return $res
}

# ---- reading the Liberty -----------------------------------------------------
proc bench::unit {s kind} {
    set s [string tolower [string map {" " "" "," ""} $s]]
    set mult {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set base [dict get {time s cap f power w volt v current a} $kind]
    if {![regexp "^(\[0-9.e+-\]+)(\[fpnum\]?)$base\$" $s -> num pre]} {
        error "unknown $kind unit '$s'"
    }
    return [expr {$num * [dict get $mult $pre]}]
}

# bilinear lookup in a table dict at (slew, load), honouring the template's
# variable order; extrapolates linearly past the ends
proc bench::lookup {tab slew load} {
    set vars [dict get $tab variables]
    set v [dict get $tab values]
    set x1 [dict get $tab index_1]
    set want [dict create input_net_transition $slew input_transition_time $slew \
        total_output_net_capacitance $load]
    set p1 [dict get $want [lindex $vars 0]]
    if {![dict exists $tab index_2]} { return [interp1 $x1 [lindex $v 0] $p1] }
    set p2 [dict get $want [lindex $vars 1]]
    set x2 [dict get $tab index_2]
    set col {}
    foreach row $v { lappend col [interp1 $x2 $row $p2] }
    return [interp1 $x1 $col $p1]
}
interp alias {} bench::interp1 {} hapsim::interp1

# when_state W: a `when` string (a conjunction of pins and !pins) as a dict
# pin -> 0|1; "" is the empty dict (the default group).  Liberty's & and
# OpenSTA's * both mean AND; OpenSTA nests them in parentheses
# ("((!B*!C)*!D)*S"), which an AND alone makes meaningless: they are dropped,
# and anything but AND and NOT is an error.
proc bench::when_state {w} {
    set d {}
    set w [string map {" " ""} $w]
    if {[regexp {[|+^]|!\(} $w]} { error "when \"$w\" is not a conjunction of pins" }
    foreach lit [split [string map {( "" ) "" * &} $w] &] {
        if {$lit eq ""} continue
        if {![regexp {^(!?)([A-Za-z_]\w*)$} $lit -> neg p]} { error "when \"$w\" is not a conjunction of pins" }
        dict set d $p [expr {$neg eq "" ? 1 : 0}]
    }
    return $d
}
# matches STATE WHEN: every pin WHEN names has its value in STATE
proc bench::matches {state when} {
    dict for {p v} $when {
        if {![dict exists $state $p] || [dict get $state $p] != $v} { return 0 }
    }
    return 1
}

# cell_groups TREE CELL: the cell's figures as the bench walks them:
#   attrs (the cell's simple attributes), leak: list of {when value},
#   pins: pin -> dict attrs, complex (name -> rows), timing, power: lists of
#   dicts related when attrs tables (kind -> table dict)
proc bench::cell_groups {tree cell} {
    set libbody [lindex $tree 0 3]
    set templates {}
    foreach it $libbody {
        if {[lindex $it 0] eq "group" && [lindex $it 1] in {lu_table_template power_lut_template}} {
            dict set templates [lindex $it 2 0] [list [lib::attr [lindex $it 3] variable_1] [lib::attr [lindex $it 3] variable_2]]
        }
    }
    set body ""
    foreach it $libbody {
        if {[lindex $it 0] eq "group" && [lindex $it 1] eq "cell" && [lindex $it 2 0] eq $cell} { set body [lindex $it 3] }
    }
    if {$body eq ""} { error "the Liberty has no cell $cell" }
    set out [dict create attrs {} leak {} pins {}]
    foreach it $body {
        lassign $it t name args items
        if {$t eq "attr"} { dict set out attrs $name $args; continue }
        if {$t ne "group"} continue
        if {$name eq "leakage_power"} {
            dict lappend out leak [list [lib::attr $items when] [lib::attr $items value]]
        } elseif {$name eq "pin"} {
            set pin [dict create attrs {} complex {} timing {} power {}]
            foreach pit $items {
                lassign $pit pt pname pargs pitems
                switch $pt {
                    attr { dict set pin attrs $pname $pargs }
                    complex { dict set pin complex $pname [lib::rows $pargs] }
                    group {
                        if {$pname ni {timing internal_power}} continue
                        set g [dict create related [lib::attr $pitems related_pin] when [lib::attr $pitems when] \
                            attrs {} tables {}]
                        foreach x $pitems {
                            lassign $x xt xn xa xi
                            if {$xt eq "attr"} { dict set g attrs $xn $xa }
                            if {$xt ne "group"} continue
                            set tab [dict create template [lindex $xa 0] variables [expr {
                                [dict exists $templates [lindex $xa 0]] ? [dict get $templates [lindex $xa 0]] : {}}]]
                            foreach c $xi {
                                if {[lindex $c 0] eq "complex"} { dict set tab [lindex $c 1] [lib::rows [lindex $c 2]] }
                            }
                            foreach ax {index_1 index_2} {
                                if {[dict exists $tab $ax]} { dict set tab $ax [lindex [dict get $tab $ax] 0] }
                            }
                            dict set g tables $xn $tab
                        }
                        dict lappend pin [expr {$pname eq "timing" ? "timing" : "power"}] $g
                    }
                }
            }
            dict set out pins [lindex $args 0] $pin
        }
    }
    return $out
}

proc bench::lef_area {lef cell} {
    set f [open $lef]; set t [read $f]; close $f
    if {![regexp "MACRO\\s+$cell\\M.*?SIZE\\s+(\\S+)\\s+BY\\s+(\\S+)" $t -> w h]} { error "no SIZE for $cell in $lef" }
    return [expr {$w * $h}]
}

# OpenSTA's reading of the Liberty at every arc point: dict {point cell}
# -> list of timing edges {pin cond sense type arcs}, arcs a dict
# "in out" (rise|fall) -> {delay slew} (ns)
proc bench::sta_arcs {libfile cells work} {
    file mkdir $work
    set v [file join $work top.v]
    set ports {}; set insts {}
    set k 0
    foreach cell $cells {
        set info [hap::cell_info $cell]
        set o [dict get $info output]
        set conn [list ".$o\(o$k\)"]
        lappend ports o$k
        foreach p [dict get $info inputs] { lappend conn ".$p\(i${k}_$p\)"; lappend ports i${k}_$p }
        lappend insts "  $cell u$k ([join $conn {, }]);"
        incr k
    }
    set f [open $v w]
    puts $f "module top ([join $ports {, }]);"
    foreach p $ports { puts $f "  [expr {[string match o* $p] ? "output" : "input"}] $p;" }
    puts $f [join $insts \n]
    puts $f "endmodule"
    close $f
    set s [file join $work sta.tcl]
    set f [open $s w]
    puts $f "read_liberty [list [file normalize $libfile]]"
    puts $f "read_verilog [list $v]\nlink_design top"
    puts $f "set_cmd_units -time ns -capacitance pF"
    # each timing edge on its own, named with its `when`
    puts $f {proc bench_edges {inst pin out} {
    foreach fv [[get_pins $inst/$pin] vertices] {
        foreach tv [[get_pins $inst/$out] vertices] {
            set it [$fv out_edge_iterator]
            while {[$it has_next]} {
                set e [$it next]
                if {[$e to] != $tv} continue
                puts "BENCH-EDGE $inst $pin {[$e cond]}"
                sta::report_edge_dcalc $e [sta::cmd_scene] max 6
            }
            $it finish
        }
    }
}}
    dict for {pt ij} [points arc] {
        lassign $ij i j
        puts $f "puts {BENCH-POINT $pt}"
        puts $f "set_input_transition [lindex [slews] $i] \[all_inputs\]"
        set k 0
        foreach cell $cells {
            set info [hap::cell_info $cell]
            puts $f "set_load [lindex [loads [dict get $info drive]] $j] \[get_ports o$k\]"
            incr k
        }
        set k 0
        foreach cell $cells {
            set info [hap::cell_info $cell]
            foreach p [dict get $info inputs] { puts $f "bench_edges u$k $p [dict get $info output]" }
            incr k
        }
    }
    close $f
    set out [exec sta -no_init -exit $s 2>@1]
    foreach line [split $out \n] {
        if {[regexp -nocase {^(warning|error)} $line]} { error "OpenSTA on [file tail $libfile]: $line" }
    }
    set res {}
    set pt ""; set cur ""; set arc ""
    foreach line [split $out \n] {
        if {[regexp {^BENCH-(POINT|EDGE)} $line] && $cur ne ""} {
            dict lappend res [list $pt $ccell] $cur
            set cur ""
        }
        if {[regexp {^BENCH-POINT (\S+)} $line -> pt]} continue
        if {[regexp {^BENCH-EDGE u(\d+) (\S+) \{(.*)\}$} $line -> k pin cond]} {
            set ccell [lindex $cells $k]
            set cur [dict create pin $pin cond $cond sense "" type "" arcs {}]
            set arc ""
            continue
        }
        if {$cur eq ""} continue
        if {[regexp {^Arc sense: (\S+)} $line -> x]} { dict set cur sense $x }
        if {[regexp {^Arc type: (\S+)} $line -> x]} { dict set cur type $x }
        if {[regexp {^\S+ ([\^v]) -> \S+ ([\^v])$} $line -> ie oe]} {
            set arc [list [expr {$ie eq "^" ? "rise" : "fall"}] [expr {$oe eq "^" ? "rise" : "fall"}]]
        }
        if {$arc ne "" && [regexp {^Delay = (\S+)} $line -> x]} { dict set cur arcs $arc delay $x }
        if {$arc ne "" && [regexp {^Slew = (\S+)} $line -> x]} { dict set cur arcs $arc slew $x }
    }
    if {$cur ne ""} { dict lappend res [list $pt $ccell] $cur }
    if {![dict size $res]} { error "OpenSTA found no arcs in $libfile:\n$out" }
    return $res
}

# ---- the check ---------------------------------------------------------------
# attempt SCRIPT: run SCRIPT in the caller's frame; a failure is noted in
# bench::miss and the check goes on, so one run reports every miss
proc bench::attempt {script} {
    variable miss
    if {[catch {uplevel 1 $script} err]} { lappend miss $err }
}
# need FL KEY: the one figure at KEY
proc bench::need {fl key} {
    if {![dict exists $fl $key]} { error "Liberty has no [lindex [split $key /] end] at $key" }
    return [dict get $fl $key]
}
proc bench::mean {xs} { return [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}] }
proc bench::wname {w} { return [expr {$w eq "" ? "" : " when $w"}] }

# check LIBFILE CORNER M WORK ?JOBS?: every figure of every cell in M (a dict
# cell -> measure results at CORNER) against the Liberty; collects every
# miss, then raises with all of them.  Returns the cells of the Liberty the
# bench did not simulate (none is an error).
proc bench::check {libfile corner m work {jobs ""}} {
    variable tol
    variable miss {}
    set c [dict get $::hapspec corners $corner]
    set ch [dict get $::hapspec char]
    set tree [lib::parse $libfile]
    set fl [lib::flatten $tree]
    set fh [open $libfile]; set libtext [read $fh]; close $fh
    set L "library([file rootname [dict get $c lib]])"
    set tt [dict get $tol timing]; set tp [dict get $tol power]

    # units: the bench converts its SI figures into the Liberty's units
    attempt {
        set tu [unit [need $fl $L/time_unit] time]
        set cu [unit [join [need $fl $L/capacitive_load_unit] ""] cap]
        set pu [unit [need $fl $L/leakage_power_unit] power]
        set vu [unit [need $fl $L/voltage_unit] volt]
        set eu [expr {$cu * $vu * $vu}]
    }
    if {[llength $miss]} { error "bench $corner [file tail $libfile]:\n  [join $miss "\n  "]" }

    # the conditions every figure was taken at
    set th [expr {100 * [dict get $ch delay_th]}]
    set lo [expr {100 * [dict get $ch slew_lo]}]
    set hi [expr {100 * [dict get $ch slew_hi]}]
    foreach {key want} [list nom_voltage [dict get $c vdd] nom_temperature [dict get $c temp] \
            input_threshold_pct_rise $th input_threshold_pct_fall $th \
            output_threshold_pct_rise $th output_threshold_pct_fall $th \
            slew_lower_threshold_pct_rise $lo slew_lower_threshold_pct_fall $lo \
            slew_upper_threshold_pct_rise $hi slew_upper_threshold_pct_fall $hi \
            slew_derate_from_library 1] {
        attempt {
            if {abs([need $fl $L/$key] - $want) > 1e-9} { error "$key is [dict get $fl $L/$key], not $want" }
        }
    }
    set libcells [lmap it [lindex $tree 0 3] {
        if {[lindex $it 0] ne "group" || [lindex $it 1] ne "cell"} continue
        lindex $it 2 0
    }]
    set sta {}
    attempt {
        set here [lmap x [dict keys $m] { if {$x ni $libcells} continue; set x }]
        if {[llength $here]} { set sta [sta_arcs $libfile $here [file join $work sta_$corner]] }
    }

    dict for {cell r} $m {
        if {$cell ni $libcells} { lappend miss "$cell: not in [file tail $libfile]"; continue }
        set info [hap::cell_info $cell]
        set o [dict get $info output]
        set g [cell_groups $tree $cell]
        set vdd [dict get $r vdd]
        set drive [dict get $info drive]
        set spec_s [lmap x [slews] {expr {$x * 1e-9}}]
        set spec_l [lmap x [loads $drive] {expr {$x * 1e-12}}]
        set edges [dict values [dict get $r edges]]
        set opin [dict get $g pins $o]

        # area against the LEF
        attempt {
            set lef [file join $::bench::root cells $cell $cell.lef]
            within "$cell area" [lef_area $lef $cell] [dict get $g attrs area] {*}[dict get $tol area]
        }

        # what the simulation did on each edge: arcs move the output their
        # way, passive edges leave it alone (no glitch past 10% of VDD)
        foreach e $edges {
            dict for {pt vs} [dict get $e pts] {
                dict for {v p} $vs {
                    attempt {
                        set want [dict get $e out]
                        if {[dict get $p dir] ne $want} {
                            error "$cell [dict get $e id] $pt $v: bench output [dict get $p dir], the catalogue says $want"
                        }
                        if {$want eq "none" && [dict get $p zmax] - [dict get $p zmin] > 0.1 * $vdd} {
                            error "$cell [dict get $e id] $pt $v: output glitched [format %.3g [expr {[dict get $p zmax] - [dict get $p zmin]}]] V on a passive edge"
                        }
                    }
                }
            }
        }

        # every table's axes: the kit's index values for the drive
        foreach {kind groups} [list timing [dict get $opin timing] power [dict get $opin power]] {
            foreach gr $groups {
                dict for {tk tab} [dict get $gr tables] {
                    attempt { axes "$cell $o $kind\([dict get $gr related][wname [dict get $gr when]]\) $tk" $tab $spec_s $spec_l $tu $cu }
                    if {$kind eq "timing"} {
                        attempt { grows "$cell [dict get $gr related]->$o[wname [dict get $gr when]] $tk" [dict get $tab values] }
                    }
                }
            }
        }
        foreach pin [dict get $info inputs] {
            if {![dict exists $g pins $pin]} { lappend miss "$cell: no pin $pin"; continue }
            foreach gr [dict get $g pins $pin power] {
                dict for {tk tab} [dict get $gr tables] {
                    attempt { axes "$cell pin $pin power[wname [dict get $gr when]] $tk" $tab $spec_s {} $tu $cu }
                }
            }
        }

        # timing groups: each against the simulated arcs of its pin under its
        # `when` (every state for the default group): that they exist, which
        # edges the tables hold, the sense, the values at every point
        set arcs [lmap e $edges { if {[dict get $e kind] ne "arc"} continue; set e }]
        foreach pin [dict get $info inputs] {
            # the states under which the simulation saw PIN move the output
            set states [lsort -unique [lmap e $arcs { if {[dict get $e pin] ne $pin} continue; dict get $e others }]]
            set gs [lmap gr [dict get $opin timing] { if {[dict get $gr related] ne $pin} continue; set gr }]
            set ps [lmap gr [dict get $opin power] { if {[dict get $gr related] ne $pin} continue; set gr }]
            attempt {
                if {[llength $states] && ![llength $gs]} { error "$cell: no timing group for $pin->$o (the bench sees $pin move $o)" }
                if {![llength $states] && [llength $gs]} { error "$cell: timing groups for $pin->$o, but the bench never sees $pin move $o" }
                if {[llength $states] > 1} {
                    foreach s $states {
                        set hits [lmap gr $gs { if {[when_state [dict get $gr when]] ne $s} continue; set gr }]
                        if {[llength $hits] != 1} { error "$cell $pin->$o: [llength $hits] timing groups when [hap::when $s] (the bench sees $pin move $o under it)" }
                    }
                }
                if {[llength [lmap gr $gs { if {[dict get $gr when] ne ""} continue; set gr }]] != 1} {
                    error "$cell $pin->$o: not one default timing group"
                }
            }
            foreach gr $gs {
                set w [dict get $gr when]
                set name "$cell $pin->$o[wname $w]"
                set sel {}
                attempt {
                    set ws [when_state $w]
                    set sel [lmap e $arcs { if {[dict get $e pin] ne $pin || ![matches [dict get $e others] $ws]} continue; set e }]
                    if {![llength $sel]} { error "$name: under it the bench never sees $pin move $o" }
                }
                if {![llength $sel]} continue
                # the simulation's own edges and sense
                set pos 0; set neg 0
                set dirs {}
                foreach e $sel {
                    set out [dict get $e pts c00 driven dir]
                    if {$out eq [dict get $e in]} { set pos 1 } else { set neg 1 }
                    dict lappend dirs $out $e
                }
                set sense [expr {$pos && $neg ? "non_unate" : ($pos ? "positive_unate" : "negative_unate")}]
                attempt {
                    set ls [dict get $gr attrs timing_sense]
                    if {$ls ne $sense} { error "$name timing_sense $ls, bench $sense" }
                }
                attempt {
                    set lt [expr {[dict exists $gr attrs timing_type] ? [dict get $gr attrs timing_type] : "combinational"}]
                    if {$lt ne "combinational"} { error "$name timing_type $lt, bench: combinational" }
                }
                foreach dir {rise fall} {
                    foreach tk [list cell_$dir ${dir}_transition] {
                        attempt {
                            set has [dict exists $gr tables $tk]
                            if {$has && ![dict exists $dirs $dir]} {
                                error "$name holds $tk, but there the bench sees $pin only make $o [dict keys $dirs]"
                            }
                            if {!$has && [dict exists $dirs $dir]} { error "$name has no $tk, the bench sees $o $dir" }
                        }
                    }
                }
                # the sdf_cond names the same state as the when
                if {$w ne ""} {
                    attempt {
                        if {![dict exists $gr attrs sdf_cond]} { error "$name: no sdf_cond" }
                        set sc {}
                        foreach t [split [dict get $gr attrs sdf_cond] &] {
                            if {$t eq ""} continue
                            if {![regexp {^\s*(\w+)\s*==\s*1'b([01])\s*$} $t -> p v]} { error "$name sdf_cond [dict get $gr attrs sdf_cond]" }
                            dict set sc $p $v
                        }
                        if {$sc ne [when_state $w]} { error "$name: sdf_cond [dict get $gr attrs sdf_cond] is not the when" }
                    }
                }
                # OpenSTA's reading of this group at every point vs the bench
                # (the worst over the group's simulated edges)
                dict for {pt ij} [points arc] {
                    attempt {
                        set hits {}
                        if {[dict exists $sta [list $pt $cell]]} {
                            foreach se [dict get $sta [list $pt $cell]] {
                                if {[dict get $se pin] eq $pin && [when_state [dict get $se cond]] eq [when_state $w]} { lappend hits $se }
                            }
                        }
                        if {[llength $hits] != 1} { error "OpenSTA: [llength $hits] timing edges for $name" }
                        set se [lindex $hits 0]
                        if {[dict get $se sense] ne $sense} { error "OpenSTA: $name sense [dict get $se sense], bench $sense" }
                        set got {}
                        dict for {io v} [dict get $se arcs] {
                            lassign $io ie oe
                            dict set got $oe $v
                            set ok 0
                            foreach e [dict get $dirs $oe] { if {[dict get $e in] eq $ie} { set ok 1 } }
                            if {!$ok} { error "OpenSTA: $name has $pin $ie -> $o $oe, the bench does not see it" }
                        }
                        # the group's figure: the worst of its edges, a band
                        # from each edge's two starts
                        set b {}
                        dict for {dir es} $dirs {
                            foreach k {d tr} {
                                set bands [lmap e $es {band $e $pt $k}]
                                dict set b $dir $k [lmap i {0 1} {expr {[tcl::mathfunc::max {*}[lmap x $bands {lindex $x $i}]] / $tu}}]
                            }
                            if {![dict exists $got $dir]} { error "OpenSTA: $name has no $pin -> $o $dir" }
                            set a [dict get $got $dir]
                            within "$corner $pt $name cell_$dir" [dict get $b $dir d] [dict get $a delay] {*}$tt
                            within "$corner $pt $name ${dir}_transition" [dict get $b $dir tr] [dict get $a slew] {*}$tt
                        }
                        # which edge is slower must agree where the bench sees a clear gap
                        if {[dict size $b] == 2} {
                            same_order "$corner $pt $name delay" [mean [dict get $b rise d]] [mean [dict get $b fall d]] \
                                [dict get $got rise delay] [dict get $got fall delay] [dict get $tol order]
                            same_order "$corner $pt $name transition" [mean [dict get $b rise tr]] [mean [dict get $b fall tr]] \
                                [dict get $got rise slew] [dict get $got fall slew] [dict get $tol order]
                        }
                    }
                }
            }

            # internal power of the arcs, per state and the default (mean)
            attempt {
                if {[llength $states] > 1} {
                    foreach s $states {
                        set hits [lmap gr $ps { if {[when_state [dict get $gr when]] ne $s} continue; set gr }]
                        if {[llength $hits] != 1} { error "$cell $pin->$o: [llength $hits] internal_power groups when [hap::when $s]" }
                    }
                }
                if {[llength $states] && [llength [lmap gr $ps { if {[dict get $gr when] ne ""} continue; set gr }]] != 1} {
                    error "$cell $pin->$o: not one default internal_power group"
                }
            }
            foreach gr $ps {
                set w [dict get $gr when]
                set name "$cell $pin->$o power[wname $w]"
                attempt {
                    set ws [when_state $w]
                    set sel [lmap e $arcs { if {[dict get $e pin] ne $pin || ![matches [dict get $e others] $ws]} continue; set e }]
                    if {![llength $sel]} { error "$name: under it the bench never sees $pin move $o" }
                }
                power_tables $name $gr $sel arc $eu $tu $cu $tp $corner $drive
            }
        }

        # input pins: capacitance, and the internal power of the edges that
        # leave the output alone; the edges at the ranges' ends simulated
        set ends {}; set endc {}
        attempt {
            set ends [cap_ends $libtext $cell]
            set endc [range_ends $r $ends $jobs]
        }
        foreach pin [dict get $info inputs] {
            if {![dict exists $g pins $pin]} continue
            set pg [dict get $g pins $pin]
            set mine [lmap e $edges { if {[dict get $e pin] ne $pin} continue; set e }]
            # each start's mean over every edge and point: a band
            set all {driven {} idle {}}
            foreach dir {rise fall} {
                set cs {}
                set means {driven {} idle {}}
                foreach e $mine {
                    if {[dict get $e in] ne $dir} continue
                    dict for {pt vs} [dict get $e pts] {
                        foreach v {driven idle} {
                            set x [expr {[dict get [expr {[dict exists $vs $v] ? [dict get $vs $v] : [dict get $vs driven]}] c] / $cu}]
                            lappend cs $x
                            dict lappend means $v $x
                            dict lappend all $v $x
                        }
                    }
                }
                attempt {
                    set cap [need [dict get $pg attrs] ${dir}_capacitance]
                    if {![dict exists $pg complex ${dir}_capacitance_range]} { error "$cell pin $pin: no ${dir}_capacitance_range" }
                    lassign [concat {*}[dict get $pg complex ${dir}_capacitance_range]] rlo rhi
                    if {!($rlo <= $cap && $cap <= $rhi)} { error "$cell pin $pin ${dir}_capacitance $cap outside its range $rlo..$rhi" }
                    foreach b $cs { in_range "$corner $cell pin $pin ${dir}_capacitance_range" $b $rlo $rhi [dict get $tol range] }
                    # both ends: the edges the Liberty names there, simulated
                    # again, load what the range says (within the range gate)
                    if {![dict exists $ends $pin $dir]} { error "$cell pin $pin: no ${dir}_capacitance_range ends named" }
                    foreach k {lo hi} lim [list $rlo $rhi] {
                        set end [dict get $ends $pin $dir $k]
                        if {abs([dict get $end value] - $lim) > 1e-6 * abs($lim)} {
                            error "$cell pin $pin ${dir}_capacitance_range's $k end $lim, its comment names [dict get $end value]"
                        }
                        within "$corner $cell pin $pin ${dir}_capacitance_range $k end ([hap::when [dict get $end from]],\
                            [dict get $end start] start)" [lmap x [dict get $endc $pin $dir $k] {expr {$x / $cu}}] \
                            $lim [dict get $tol range] 0
                    }
                    within "$corner $cell pin $pin ${dir}_capacitance" [lmap v {driven idle} {mean [dict get $means $v]}] \
                        $cap {*}[dict get $tol cap]
                }
            }
            attempt {
                within "$corner $cell pin $pin capacitance" [lmap v {driven idle} {mean [dict get $all $v]}] \
                    [need [dict get $pg attrs] capacitance] {*}[dict get $tol cap]
            }
            set passive [lmap e $mine { if {[dict get $e kind] ne "passive"} continue; set e }]
            set pstates [lsort -unique [lmap e $passive {dict get $e others}]]
            set pps [dict get $pg power]
            attempt {
                if {[llength $pstates] > 1} {
                    foreach s $pstates {
                        set hits [lmap gr $pps { if {[when_state [dict get $gr when]] ne $s} continue; set gr }]
                        if {[llength $hits] != 1} { error "$cell pin $pin: [llength $hits] internal_power groups when [hap::when $s]" }
                    }
                }
                if {[llength $pstates] && [llength [lmap gr $pps { if {[dict get $gr when] ne ""} continue; set gr }]] != 1} {
                    error "$cell pin $pin: not one default internal_power group"
                }
                if {![llength $pstates] && [llength $pps]} { error "$cell pin $pin: internal_power, but the bench sees every edge of $pin move $o" }
            }
            foreach gr $pps {
                set w [dict get $gr when]
                set name "$cell pin $pin power[wname $w]"
                set sel {}
                attempt {
                    set ws [when_state $w]
                    set sel [lmap e $passive { if {![matches [dict get $e others] $ws]} continue; set e }]
                    if {![llength $sel]} { error "$name: under it the bench sees no edge of $pin that leaves $o alone" }
                }
                power_tables $name $gr $sel passive $eu $tu $cu $tp $corner $drive
            }
        }

        # leakage: every state the cell can hold, by DC operating point
        attempt {
            set lib_states {}
            foreach lv [dict get $g leak] {
                lassign $lv w v
                set s [when_state $w]
                set full {}
                foreach p [dict get $info pins] {
                    if {![dict exists $s $p]} { error "$cell leakage when \"$w\" does not name $p" }
                }
                foreach p [concat [dict get $info inputs] [list $o]] { dict set full $p [dict get $s $p] }
                dict set lib_states $full $v
            }
            if {[lsort [dict keys $lib_states]] ne [lsort [dict keys [dict get $r leak]]]} {
                error "$cell leakage states [lmap s [dict keys $lib_states] {hap::when $s}], bench [lmap s [dict keys [dict get $r leak]] {hap::when $s}]"
            }
        }
        set sum 0.0
        dict for {s b} [dict get $r leak] {
            set sum [expr {$sum + $b / $pu}]
            attempt { within "$corner $cell leakage [hap::when $s]" [expr {$b / $pu}] [dict get $lib_states $s] {*}[dict get $tol leak] }
        }
        attempt {
            within "$corner $cell cell_leakage_power" [expr {$sum / [dict size [dict get $r leak]]}] \
                [need [dict get $g attrs] cell_leakage_power] {*}[dict get $tol leak]
        }

        # max_capacitance: at most the drive's share of the spec's limit;
        # there, at the largest slew, every output transition within
        # max_transition, and near it where the transition is what limits
        attempt {
            set mc [need [dict get $opin attrs] max_capacitance]
            set ceiling [expr {$drive * [dict get $::hapspec limits max_capacitance] * 1e-12 / $cu}]
            if {$mc > $ceiling * (1 + 1e-6)} { error "$cell max_capacitance $mc above the drive's ceiling $ceiling" }
            set mtr [expr {[dict get $::hapspec limits max_transition] * 1e-9 / $tu}]
            set worst 0.0
            dict for {id p} [maxcap $r [expr {$mc * $cu / 1e-12}] $jobs] {
                set worst [expr {max($worst, [dict get $p tr] / $tu)}]
            }
            at_most "$corner $cell output transition at max_capacitance $mc" $worst $mtr [dict get $tol maxtr]
            if {$mc < $ceiling * (1 - 1e-3)} {
                within "$corner $cell output transition at max_capacitance $mc (below the ceiling)" $worst $mtr [dict get $tol maxtr] 0
            }
        }
    }
    if {[llength $miss]} { error "bench $corner [file tail $libfile]:\n  [join $miss "\n  "]" }
    return [lmap x $libcells { if {[dict exists $m $x]} continue; set x }]
}

# axes NAME TAB SLEWS LOADS TU CU: the template variables and index values
# (SI) of one table
proc bench::axes {name tab slews loads tu cu} {
    set vars [dict get $tab variables]
    if {[lindex $vars 0] ni {input_net_transition input_transition_time}
            || ([llength $loads] && [lindex $vars 1] ne "total_output_net_capacitance")
            || (![llength $loads] && [lindex $vars 1] ne "")} {
        error "$name: template variables $vars"
    }
    set axes [list index_1 $slews $tu]
    if {[llength $loads]} { lappend axes index_2 $loads $cu }
    foreach {ax want scale} $axes {
        if {![dict exists $tab $ax] || [llength [dict get $tab $ax]] != [llength $want]} { error "$name $ax: not the kit's [llength $want] values" }
        foreach x [dict get $tab $ax] y $want {
            if {abs($x * $scale - $y) > 1e-6 * $y} { error "$name $ax [dict get $tab $ax] is not the kit's" }
        }
    }
}

# power_tables: a group's rise_power/fall_power against the mean of its
# simulated edges (by output edge for arcs, input edge for passive ones)
proc bench::power_tables {name gr sel kind eu tu cu tp corner drive} {
    set by {}
    foreach e $sel {
        dict lappend by [dict get $e [expr {$kind eq "arc" ? "out" : "in"}]] $e
    }
    foreach dir {rise fall} {
        attempt {
            set has [dict exists $gr tables ${dir}_power]
            if {$has && ![dict exists $by $dir]} { error "$name holds ${dir}_power, the bench sees no such edge under it" }
            if {!$has && [dict exists $by $dir]} { error "$name has no ${dir}_power, the bench sees the edge" }
        }
        if {![dict exists $by $dir] || ![dict exists $gr tables ${dir}_power]} continue
        set tab [dict get $gr tables ${dir}_power]
        dict for {pt ij} [points $kind] {
            lassign $ij i j
            attempt {
                set bands [lmap e [dict get $by $dir] {band $e $pt e}]
                set b [lmap k {0 1} {expr {[mean [lmap x $bands {lindex $x $k}]] / $eu}}]
                set lv [lookup $tab [expr {[lindex [slews] $i] * 1e-9 / $tu}] [expr {[lindex [loads $drive] $j] * 1e-12 / $cu}]]
                within "$corner $pt $name ${dir}_power" $b $lv {*}$tp
            }
        }
    }
}

# ---- command line ----------------------------------------------------------
# Exit 0 only when every cell asked for (-cells, default every cell of the
# Liberty) was simulated and agrees; 1 on a miss or a cell of the Liberty
# left unchecked; 2 on bad input (an unknown option or cell, a missing
# extraction or Liberty).
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create -lib "" -corner typ -cells "" -views [file join $bench::root build views] \
        -work [file join $bench::root build bench] -jobs ""]
    if {[llength $argv] % 2} { puts stderr "bench: options come in pairs: [dict keys $opt]"; exit 2 }
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { puts stderr "bench: unknown option $k (options: [dict keys $opt])"; exit 2 }
        dict set opt $k $v
    }
    set corner [dict get $opt -corner]
    if {![dict exists $::hapspec corners $corner]} {
        puts stderr "bench: unknown corner '$corner' (spec.tcl: [dict keys [dict get $::hapspec corners]])"; exit 2
    }
    set lib [dict get $opt -lib]
    if {$lib eq ""} { set lib [file join $bench::root libs.ref hapcel lib [dict get $::hapspec corners $corner lib]] }
    if {![file exists $lib]} { puts stderr "bench: no Liberty $lib"; exit 2 }
    set asked [dict get $opt -cells]
    set cells {}
    foreach cell [expr {$asked eq "" ? [hap::cell_list] : $asked}] {
        if {[catch {hap::cell_info $cell} err]} { puts stderr "bench: $err"; exit 2 }
        set nl [file join [dict get $opt -views] $cell $cell.pex.spice]
        if {![file exists $nl]} { puts stderr "bench: $cell: no extraction $nl (make views-$cell)"; exit 2 }
        dict set cells $cell [file normalize $nl]
    }
    set work [file normalize [dict get $opt -work]]
    set t0 [clock milliseconds]
    set m [bench::measure [list $corner] $cells $work [dict get $opt -jobs]]
    puts "bench: simulated [dict keys $cells] at $corner in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    set bench::seen {}
    set rc [catch {bench::check $lib $corner [dict get $m $corner] $work [dict get $opt -jobs]} err]
    foreach r $bench::seen {
        lassign $r name meas ref d lim
        puts [format "  %-60s bench %-11.5g Liberty %-11.5g off %5.1f%% of its limit" $name $meas $ref [expr {100.0 * $d / $lim}]]
    }
    if {$rc} { puts stderr $err; exit 1 }
    if {[llength $err]} {
        set what "cells of [file tail $lib] not checked: [join $err {, }]"
        if {$asked eq ""} { puts stderr "bench: FAIL: $what (no extraction of theirs was asked for)"; exit 1 }
        puts "bench: $what (only -cells $asked were asked for)"
        puts "bench: [join [dict keys $cells] {, }] of $lib agree with the bench"
        exit 0
    }
    puts "bench: $lib agrees with the bench"
}
