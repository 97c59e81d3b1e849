# Hapcel independent bench for hap_c2_1's Liberty: re-simulates the cell with
# the hand-written decks bench/c2_arc.sp and bench/c2_leak.sp (.measure only,
# no code shared with char/) and checks every kind of Liberty figure against
# them.  Delays and transitions of the Liberty are read through OpenSTA's
# own table lookup (report_dcalc), the rest through char/liberty_read.tcl.
#
#   tclsh bench/bench.tcl -lib FILE -corner typ|slow ?-netlist FILE? ?-work DIR?
#
# or, from Tcl: source it, then
#   set m [bench::measure CORNER NETLIST WORKDIR]   ;# simulate once
#   bench::check LIBFILE CORNER $m WORKDIR          ;# raises on any miss
namespace eval bench {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable cell hap_c2_1
    # the tight gate: delays and transitions at the mid point
    variable tight {rel 0.05 abs 0.002}
}
source [file join $bench::root spec.tcl]
source [file join $bench::root char liberty_read.tcl]

# within NAME MEAS REF REL ABS: MEAS must lie within max(REL*|REF|, ABS) of
# REF; raises otherwise.  The one tolerance gate of the bench.
proc bench::within {name meas ref rel abs} {
    variable seen
    set lim [expr {max($rel * abs($ref), $abs)}]
    set d [expr {abs($meas - $ref)}]
    lappend seen [list $name $meas $ref $d $lim]
    if {$d > $lim} {
        error [format "%s: bench %.6g vs Liberty %.6g (off %.3g, limit %.3g)" $name $meas $ref $d $lim]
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

# The bench points, none on a table edge or index: "mid" halfway between the
# second and third index of each axis (every figure is checked there), and
# "heavy" at the same slew, halfway between the last two loads, where rise
# and fall part (at mid they are within a few % of each other, so a swap of
# cell_rise and cell_fall would hide there).  Values: {slew_ns load_pF tmax}.
proc bench::points {} {
    set s [dict get $::hapspec char slews]
    set l [dict get $::hapspec char loads]
    set slew [expr {([lindex $s 1] + [lindex $s 2]) / 2.0}]
    return [dict create \
        mid   [list $slew [expr {([lindex $l 1] + [lindex $l 2]) / 2.0}] 2p] \
        heavy [list $slew [expr {([lindex $l end-1] + [lindex $l end]) / 2.0}] 5p]]
}

# ---- running ngspice -------------------------------------------------------
proc bench::rundir {dir inc} {
    file mkdir $dir
    set init [file join $::env(PDK_ROOT) $::env(PDK) libs.tech ngspice .spiceinit]
    file copy -force $init [file join $dir .spiceinit]
    set f [open [file join $dir .spiceinit] a]; puts $f "set num_threads=1"; close $f
    set f [open [file join $dir bench.inc] w]; puts $f $inc; close $f
}

# the `dut` wrapper: deck port order z a b vdd vss, whatever the netlist's
proc bench::wrapper {netlist text {related A}} {
    variable cell
    regsub -all {\n\+} $text " " text
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s+(\[^=\\n\]*?)\\s*(\\S+=.*)?$" $text -> ports]} {
        error "no .subckt $cell in $netlist"
    }
    # the deck's related pin p sits on the wrapper's port a
    set map [dict create z z a a b b vdd vdd vss vss]
    if {$related eq "B"} { dict set map a b; dict set map b a }
    set conn [lmap p $ports {dict get $map [string tolower $p]}]
    # CDL M cards are kit subcircuits in ngspice; an extraction's MOS cards
    # take spec.tcl's `extracted pre_layout` (as char/ and sim/ do)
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
    return [list [join $body \n] ".subckt dut z a b vdd vss\nXc $conn $cell\n.ends"]
}

proc bench::corner_inc {corner netlist text params {related A}} {
    set c [dict get $::hapspec corners $corner]
    lassign [wrapper $netlist $text $related] body wrap
    set inc ".lib cornerMOSlv.lib [dict get $c mos]\n.temp [dict get $c temp]\n$body\n$wrap\n"
    dict for {k v} $params { append inc ".param $k = $v\n" }
    return $inc
}

# run every deck at once, -jobs at a time; returns dict dir -> stdout
proc bench::run_all {runs jobs} {
    set out {}
    set pending $runs
    set active {}
    while {[llength $pending] || [dict size $active]} {
        while {[dict size $active] < $jobs && [llength $pending]} {
            lassign [lindex $pending 0] dir deck
            set pending [lrange $pending 1 end]
            set cwd [pwd]; cd $dir
            set ch [open "|ngspice -b [list $deck] 2>@1" r]
            cd $cwd
            dict set active $ch $dir
        }
        # ngspice -b output is small: read each to its end in turn
        set ch [lindex [dict keys $active] 0]
        set text [read $ch]
        if {[catch {close $ch} err]} { error "ngspice in [dict get $active $ch]: $err\n$text" }
        foreach line [split $text \n] {
            if {[regexp -nocase {warning|error} $line]} { error "ngspice in [dict get $active $ch]: $line" }
        }
        dict set out [dict get $active $ch] $text
        dict unset active $ch
    }
    return $out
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

# measure CORNER NETLIST WORK -> dict of bench results in SI units
proc bench::measure {corner netlist work {jobs 2}} {
    variable here
    set ::env(PDK) [dict get $::hapspec kit]
    if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
    set c [dict get $::hapspec corners $corner]
    set ch [dict get $::hapspec char]
    set vdd [dict get $c vdd]
    # one read: every deck of this run sees the same netlist
    set f [open $netlist]; set text [read $f]; close $f
    set runs {}
    dict for {pt p} [points] {
    lassign $p slew load tmax
    foreach pin {A B} {
        set dir [file join $work $corner arc_${pt}_$pin]
        # A related: p drives A; B related: p drives B (wrapper order z a b)
        set inc [corner_inc $corner $netlist $text [dict create vdd $vdd slew ${slew}n cl ${load}p \
            derate 1 slew_lo [dict get $ch slew_lo] slew_hi [dict get $ch slew_hi] \
            in_r [dict get $ch delay_th] in_f [dict get $ch delay_th] \
            out_r [dict get $ch delay_th] out_f [dict get $ch delay_th] tmax $tmax] $pin]
        rundir $dir $inc
        file copy -force [file join $here c2_arc.sp] [file join $dir c2_arc.sp]
        lappend runs [list $dir c2_arc.sp]
    }
    }
    set states {{0 0 0} {1 0 0} {1 1 1} {0 1 1} {0 1 0} {1 0 1}}
    foreach s $states {
        lassign $s a b z
        set dir [file join $work $corner leak_$a$b$z]
        rundir $dir [corner_inc $corner $netlist $text [dict create vdd $vdd va [expr {$a * $vdd}] \
            vb [expr {$b * $vdd}] vz [expr {$z * $vdd}]]]
        file copy -force [file join $here c2_leak.sp] [file join $dir c2_leak.sp]
        lappend runs [list $dir c2_leak.sp]
    }
    set outs [run_all $runs $jobs]
    set res [dict create corner $corner vdd $vdd points [points]]
    dict for {pt p} [points] {
        foreach pin {A B} {
            set m [measures [dict get $outs [file join $work $corner arc_${pt}_$pin]]]
            foreach k {d_rise t_rise d_fall t_fall z2a z2b z4a z4b z5max z7min slotlen} {
                if {![dict exists $m $k]} { error "bench $corner $pt $pin: measure $k missing" }
            }
            dict set res arc $pt $pin $m
        }
    }
    foreach s $states {
        lassign $s a b z
        set m [measures [dict get $outs [file join $work $corner leak_$a$b$z]]]
        if {abs([dict get $m zop] - $z * $vdd) > 0.05 * $vdd} {
            error "bench leak state $s: Z settled at [dict get $m zop]"
        }
        dict set res leak $s [expr {-$vdd * [dict get $m idd]}]
    }
    return $res
}

# derived bench figures for pin PIN at the mid point (SI): internal
# energies (J) and pin capacitances (F) of slots 2, 4, 5, 7
proc bench::derive {m pin} {
    set a [dict get $m arc mid $pin]
    set vdd [dict get $m vdd]
    set S [dict get $a slotlen]
    set d {}
    foreach {k next} {2 3 4 5 5 6 7 8} {
        set e [expr {-$vdd * [dict get $a qd$k]}]
        set leak [expr {-$vdd * 0.5 * ([dict get $a iq$k] + [dict get $a iq$next]) * $S}]
        # the load's charge came from VDD on the rising edge only
        set ql [expr {$k == 2 ? [dict get $a ql2] : 0.0}]
        dict set d e$k [expr {$e - $leak - $vdd * $ql}]
        dict set d c$k [expr {abs([dict get $a qp$k]) / $vdd}]
    }
    return $d
}

# ---- reading the Liberty ---------------------------------------------------
proc bench::unit {s kind} {
    set s [string tolower [string map {" " "" "," ""} $s]]
    set mult {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 {} 1}
    set base [dict get {time s cap f power w volt v current a} $kind]
    if {![regexp "^(\[0-9.e+-\]+)(\[fpnum\]?)$base\$" $s -> num pre]} {
        error "unknown $kind unit '$s'"
    }
    return [expr {$num * [dict get $mult $pre]}]
}

# bilinear lookup in a lib::table dict at (slew, load), honouring the
# template's variable order; extrapolates linearly past the ends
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
proc bench::interp1 {xs ys x} {
    set n [llength $xs]
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs $i+1]} { incr i }
    set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]; set y1 [lindex $ys $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}

# OpenSTA's reading of the Liberty at the bench point: dict
# "A rise" -> {delay D slew S sense X type T} (ns), every arc it finds
proc bench::sta_arcs {libfile slew load work} {
    variable cell
    file mkdir $work
    set v [file join $work top.v]
    set f [open $v w]
    puts $f "module top (a, b, z);\n  input a, b;\n  output z;\n  $cell u0 (.Z(z), .A(a), .B(b));\nendmodule"
    close $f
    set s [file join $work sta.tcl]
    set f [open $s w]
    puts $f "read_liberty [list [file normalize $libfile]]"
    puts $f "read_verilog [list $v]\nlink_design top"
    puts $f "set_cmd_units -time ns -capacitance pF"
    puts $f "set_input_transition $slew \[get_ports {a b}\]"
    puts $f "set_load $load \[get_ports z\]"
    puts $f "report_dcalc -from u0/A -to u0/Z -digits 6"
    puts $f "report_dcalc -from u0/B -to u0/Z -digits 6"
    close $f
    set out [exec sta -no_init -exit $s 2>@1]
    set arcs {}
    set cur ""
    foreach line [split $out \n] {
        if {[regexp {^([AB]) ([\^v]) -> Z ([\^v])} $line -> pin ie oe]} {
            set cur "$pin [expr {$oe eq "^" ? "rise" : "fall"}]"
            dict set arcs $cur in [expr {$ie eq "^" ? "rise" : "fall"}]
            dict set arcs $cur sense $sense
            dict set arcs $cur type $type
        }
        regexp {^Arc sense: (\S+)} $line -> sense
        regexp {^Arc type: (\S+)} $line -> type
        if {$cur ne ""} {
            if {[regexp {^Delay = (\S+)} $line -> x]} { dict set arcs $cur delay $x }
            if {[regexp {^Slew = (\S+)} $line -> x]} { dict set arcs $cur slew $x }
        }
    }
    if {![dict size $arcs]} { error "OpenSTA found no arcs in $libfile:\n$out" }
    return $arcs
}

# ---- the check -------------------------------------------------------------
# attempt SCRIPT: run SCRIPT in the caller's frame; a failure is noted in
# bench::miss and the check goes on, so one run reports every miss
proc bench::attempt {script} {
    variable miss
    if {[catch {uplevel 1 $script} err]} { lappend miss $err }
}
# need FL KEY: the one figure at KEY (a glob pattern when it holds a *)
proc bench::need {fl key} {
    set hits [expr {[string first * $key] >= 0 ? [dict keys $fl $key] : [dict exists $fl $key] ? [list $key] : {}}]
    if {[llength $hits] != 1} { error "Liberty has no (single) [lindex [split $key /] end] at $key" }
    return [dict get $fl [lindex $hits 0]]
}

# check LIBFILE CORNER M WORK: every kind of Liberty figure against the bench
# results M; collects every miss, then raises with all of them.
proc bench::check {libfile corner m work} {
    variable cell
    variable tight
    variable miss {}
    set c [dict get $::hapspec corners $corner]
    set ch [dict get $::hapspec char]
    set tree [lib::parse $libfile]
    set fl [lib::flatten $tree]
    set L "library([file rootname [dict get $c lib]])"
    set C "$L/cell($cell)"
    lassign [dict get $m points mid] slew load
    set vdd [dict get $m vdd]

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
    # the axes: slew x load, at the spec's index points (in seconds, farads)
    set spec_s [lmap x [dict get $ch slews] {expr {$x * 1e-9}}]
    set spec_l [lmap x [dict get $ch loads] {expr {$x * 1e-12}}]
    foreach pin {A B} {
        foreach kind {cell_rise cell_fall rise_transition fall_transition rise_power fall_power} {
            attempt {
                set t [lib::table $tree $cell Z $pin $kind]
                set vars [dict get $t variables]
                if {[lindex $vars 0] ni {input_net_transition input_transition_time}
                        || [lindex $vars 1] ne "total_output_net_capacitance"} {
                    error "$pin->Z $kind: template variables $vars"
                }
                foreach ax {index_1 index_2} want [list $spec_s $spec_l] scale [list $tu $cu] {
                    if {[llength [dict get $t $ax]] != [llength $want]} { error "$pin->Z $kind $ax: [dict get $t $ax]" }
                    foreach x [dict get $t $ax] y $want {
                        if {abs($x * $scale - $y) > 1e-6 * $y} { error "$pin->Z $kind $ax [dict get $t $ax] is not the spec's" }
                    }
                }
            }
        }
    }

    # delays and transitions: OpenSTA's lookup vs the bench, the tight gate
    dict for {pt p} [dict get $m points] {
        lassign $p pslew pload
        set arcs {}
        attempt { set arcs [sta_arcs $libfile $pslew $pload [file join $work sta_${corner}_$pt]] }
        foreach pin {A B} {
            set a [dict get $m arc $pt $pin]
            # the sense from the simulation: Z follows the input's own edge
            # and stays put on the edges that leave the inputs disagreeing
            set zr [expr {[dict get $a z2b] - [dict get $a z2a]}]
            set zf [expr {[dict get $a z4b] - [dict get $a z4a]}]
            set sense [expr {$zr > 0.5 * $vdd && $zf < -0.5 * $vdd ? "positive_unate" : "negative_unate"}]
            if {[dict get $a z5max] > 0.1 * $vdd || [dict get $a z7min] < 0.9 * $vdd} { set sense non_unate }
            attempt {
                set ls [need $fl "$C/pin(Z)/timing($pin)/timing_sense"]
                if {$ls ne $sense} { error "$pin->Z timing_sense $ls, bench $sense" }
            }
            attempt {
                set lt [need $fl "$C/pin(Z)/timing($pin)/timing_type"]
                if {$lt ne "combinational"} { error "$pin->Z timing_type $lt, bench: combinational" }
            }
            foreach dir {rise fall} {
                attempt {
                    if {![dict exists $arcs "$pin $dir"]} { error "OpenSTA has no $pin->Z $dir arc" }
                    set s [dict get $arcs "$pin $dir"]
                    if {[dict get $s in] ne $dir || [dict get $s sense] ne $sense} {
                        error "OpenSTA: $pin [dict get $s in] -> Z $dir ([dict get $s sense]), bench: $pin $dir -> Z $dir ($sense)"
                    }
                }
                attempt {
                    within "$corner $pt $pin->Z cell_$dir" [expr {[dict get $a d_$dir] / 1e-9}] \
                        [dict get $arcs "$pin $dir" delay] [dict get $tight rel] [dict get $tight abs]
                }
                attempt {
                    within "$corner $pt $pin->Z ${dir}_transition" [expr {[dict get $a t_$dir] / 1e-9}] \
                        [dict get $arcs "$pin $dir" slew] [dict get $tight rel] [dict get $tight abs]
                }
            }
            # which edge is slower must agree where the bench sees a clear gap
            attempt {
                same_order "$corner $pt $pin->Z delay" [dict get $a d_rise] [dict get $a d_fall] \
                    [dict get $arcs "$pin rise" delay] [dict get $arcs "$pin fall" delay] 0.1
            }
            attempt {
                same_order "$corner $pt $pin->Z transition" [dict get $a t_rise] [dict get $a t_fall] \
                    [dict get $arcs "$pin rise" slew] [dict get $arcs "$pin fall" slew] 0.1
            }
        }
    }

    foreach pin {A B} {
        # internal power of the switching edges (the Liberty's own lookup,
        # not OpenSTA's) and of the edges that leave Z alone
        set d [derive $m $pin]
        foreach {k kind} {2 rise_power 4 fall_power} {
            attempt {
                within "$corner mid $pin->Z $kind" [expr {[dict get $d e$k] / $eu}] \
                    [lookup [lib::table $tree $cell Z $pin $kind] [expr {$slew * 1e-9 / $tu}] \
                        [expr {$load * 1e-12 / $cu}]] 0.1 2e-4
            }
        }
        set other [expr {$pin eq "A" ? "B" : "A"}]
        foreach {k kind when} [list 5 rise_power "!$other" 7 fall_power $other] {
            attempt {
                set key "$C/pin($pin)/internal_power($when)/$kind\(*\)/values"
                set ix [lindex [need $fl [string map {values index_1} $key]] 0]
                set lv [interp1 $ix [lindex [need $fl $key] 0] [expr {$slew * 1e-9 / $tu}]]
                within "$corner mid pin $pin $kind when $when" [expr {[dict get $d e$k] / $eu}] $lv 0.1 2e-4
            }
        }

        # pin capacitance: each edge's charge inside the stated range (+-5%),
        # the rise and fall means near the stated values
        foreach dir {rise fall} ks {{2 5} {4 7}} {
            attempt {
                set cap [need $fl "$C/pin($pin)/${dir}_capacitance"]
                lassign [need $fl "$C/pin($pin)/${dir}_capacitance_range"] rlo rhi
                if {!($rlo <= $cap && $cap <= $rhi)} { error "pin $pin ${dir}_capacitance $cap outside its range $rlo..$rhi" }
                set sum 0.0
                foreach k $ks {
                    set b [expr {[dict get $d c$k] / $cu}]
                    in_range "$corner mid pin $pin ${dir}_capacitance_range" $b $rlo $rhi 0.05
                    set sum [expr {$sum + $b}]
                }
                within "$corner mid pin $pin ${dir}_capacitance" [expr {$sum / 2.0}] $cap 0.1 0
            }
        }
    }

    # leakage: every state the cell can hold, by DC operating point
    attempt {
        set lib_states {}
        foreach k [dict keys $fl "$C/leakage_power(*)/value"] {
            regexp {leakage_power\(([^)]*)\)} $k -> when
            set s {}
            foreach n {A B Z} {
                if {[regexp "(^|&)!${n}(&|\$)" $when]} { lappend s 0 } elseif {[regexp "(^|&)${n}(&|\$)" $when]} { lappend s 1 } else { error "leakage when $when lacks $n" }
            }
            dict set lib_states $s [dict get $fl $k]
        }
        if {[lsort [dict keys $lib_states]] ne [lsort [dict keys [dict get $m leak]]]} {
            error "leakage states (A B Z) [dict keys $lib_states], bench [dict keys [dict get $m leak]]"
        }
    }
    set sum 0.0
    dict for {s b} [dict get $m leak] {
        set sum [expr {$sum + $b / $pu}]
        attempt { within "$corner leakage A B Z = $s" [expr {$b / $pu}] [dict get $lib_states $s] 0.05 0 }
    }
    attempt {
        within "$corner cell_leakage_power" [expr {$sum / [dict size [dict get $m leak]]}] \
            [need $fl $C/cell_leakage_power] 0.05 0
    }
    if {[llength $miss]} { error "bench $corner [file tail $libfile]:\n  [join $miss "\n  "]" }
    return 1
}

# ---- command line ----------------------------------------------------------
if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create -lib "" -corner typ -netlist "" -work [file join $bench::root build bench]]
    foreach {k v} $argv { dict set opt $k $v }
    set nl [dict get $opt -netlist]
    if {$nl eq ""} {
        set nl [file join $bench::root build views $bench::cell $bench::cell.pex.spice]
        if {![file exists $nl]} { set nl [file join $bench::root cells $bench::cell $bench::cell.cdl] }
    }
    set corner [dict get $opt -corner]
    set lib [dict get $opt -lib]
    if {$lib eq ""} { set lib [file join $bench::root libs.ref hapcel lib [dict get $::hapspec corners $corner lib]] }
    set t0 [clock milliseconds]
    set m [bench::measure $corner [file normalize $nl] [file normalize [dict get $opt -work]]]
    puts "bench: simulated $corner in [expr {([clock milliseconds] - $t0) / 1000.0}] s"
    set bench::seen {}
    set rc [catch {bench::check $lib $corner $m [dict get $opt -work]} err]
    foreach r $bench::seen {
        lassign $r name meas ref d lim
        puts [format "  %-44s bench %-11.5g Liberty %-11.5g off %5.1f%% of its limit" $name $meas $ref [expr {100.0 * $d / $lim}]]
    }
    if {$rc} { puts stderr $err; exit 1 }
    puts "bench: $lib agrees with the bench"
}
