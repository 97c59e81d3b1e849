# Deck writing and result reading for the characterizer.  Times are kept in
# ns and capacitances in pF (the Liberty's units) and converted only where a
# deck is written or a waveform read.
source [file join [file dirname [info script]] waves.tcl]
namespace eval char {
    variable dir [file dirname [file normalize [info script]]]
    # quiet time before each edge: the pre-edge supply current sample
    variable edge0 0.1
    # gear: trap rings at the step sizes wanted here and spoils the energy
    # balance.  trtol 0.2, checked against 2 ps fixed-step runs at slow for
    # the first and last slew: delays within 0.3% (2.4 ps), transitions 1.5%,
    # internal energies 0.9%, pin charges 0.05%, at a fortieth of the cost
    variable options "method=gear trtol=0.2"
}

proc char::fill {template map} {
    variable dir
    set f [open [file join $dir $template]]; set t [read $f]; close $f
    return [string map $map $t]
}

# corner NAME -> dict vdd temp mos (from spec.tcl)
proc char::corner {name} {
    set c [dict get $::hapspec corners $name]
    return [dict create vdd [dict get $c vdd] temp [dict get $c temp] mos [dict get $c mos]]
}

proc char::ns {t} { return [format %.10gn $t] }

# pwl VDD EDGES: EDGES a list of {t_ns dir ramp_ns}; starts at 0 V.
proc char::pwl {vdd edges} {
    set pts [list 0 0]
    set v 0
    foreach e [lsort -real -index 0 $edges] {
        lassign $e t dir ramp
        set v1 [expr {$dir eq "rise" ? $vdd : 0}]
        lappend pts [ns $t] $v [ns [expr {$t + $ramp}]] $v1
        set v $v1
    }
    return [join $pts " "]
}

proc char::load_name {cl} { return [format %.6ge-12 $cl] }

# Arc slot plan: slot k spans [k*S, (k+1)*S), its edge at k*S + edge0.
# Slots cover the slowest ramp plus the output settling at the largest load
# (tau ~ R_on * C, R_on of the drive-1 output ~10 kohm at slow: 3 ns at 0.3 pF).
proc char::arc_plan {slew loads} {
    variable edge0
    set ch [dict get $::hapspec char]
    set span [expr {[dict get $ch slew_hi] - [dict get $ch slew_lo]}]
    set ramp [expr {$slew / $span}]
    set setup_ramp [expr {[lindex [dict get $ch slews] 0] / $span}]
    set cmax [tcl::mathfunc::max {*}$loads]
    set settle [expr {2.0 + 40.0 * $cmax}]
    set S [expr {$edge0 + max($ramp, $setup_ramp) + $settle}]
    return [dict create slot $S ramp $ramp setup_ramp $setup_ramp nslots 9]
}

# arc_deck: deck text for one corner, related pin, slew; all loads in one run.
# Returns {deck plan}; the plan is what arc_results needs to read the waves.
proc char::arc_deck {netlist cell ports corner pin other slew loads} {
    variable edge0
    variable options
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set ch [dict get $::hapspec char]
    set plan [arc_plan $slew $loads]
    set S [dict get $plan slot]
    set r [dict get $plan ramp]
    set rs [dict get $plan setup_ramp]
    set pin_edges {}; set oth_edges {}
    foreach {k dir} {2 rise 4 fall 5 rise 7 fall} { lappend pin_edges [list [expr {$k * $S + $edge0}] $dir $r] }
    foreach {k dir} {1 rise 3 fall 6 rise} { lappend oth_edges [list [expr {$k * $S + $edge0}] $dir $rs] }
    set tstop [expr {[dict get $plan nslots] * $S}]
    set inst [instance dut $cell $ports [dict create Z z \
        A [expr {$pin eq "A" ? "inp" : "ino"}] B [expr {$pin eq "B" ? "inp" : "ino"}] \
        VDD vdd VSS vss]]
    set names {}
    foreach l $loads { lappend names [load_name $l] }
    dict set plan vdd $vdd
    dict set plan loads $loads
    dict set plan files [lmap n $names {string cat wave_ $n}]
    set deck [fill arc.sp.in [list @CELL@ $cell @PIN@ $pin @OTHER@ $other @CORNER@ $corner \
        @SLEW@ $slew @SLEW_LO@ [dict get $ch slew_lo] @SLEW_HI@ [dict get $ch slew_hi] \
        @SLOT@ [format %.4g $S] @EDGE0@ $edge0 @MOS@ [dict get $c mos] @NETLIST@ $netlist \
        @TEMP@ [dict get $c temp] @OPTIONS@ $options @VDD@ $vdd \
        @PWL_PIN@ [pwl $vdd $pin_edges] @PWL_OTHER@ [pwl $vdd $oth_edges] @INST@ $inst \
        @LOADS@ [join $names] @TSTEP@ [ns [expr {$S / 50.0}]] @TSTOP@ [ns $tstop] \
        @TMAX@ [ns [expr {$S / 50.0}]]]]
    return [list $deck $plan]
}

# charge (C) out of a source over [A, B], from its integrator node (arc.sp.in:
# 1 fF, 1e14 ohm shunt)
proc char::charge {t v a b} {
    return [expr {1e-15 * ([wave::at $t $v $b] - [wave::at $t $v $a]) + [wave::integ $t $v $a $b] / 1e14}]
}

# arc_results RUNDIR PLAN -> list (one per load) of dicts, Liberty units:
#   rise fall rise_tr fall_tr (ns); e_rise e_fall e_prise e_pfall (pJ);
#   cap_rise cap_fall cap_prise cap_pfall (pF)
# Slot numbers as in arc.sp.in: 2 and 4 switch Z, 5 and 7 leave it.
proc char::arc_results {rundir plan} {
    variable edge0
    set ch [dict get $::hapspec char]
    set vdd [dict get $plan vdd]
    set S [expr {[dict get $plan slot] * 1e-9}]
    set e0 [expr {$edge0 * 1e-9}]
    set vth [expr {$vdd * [dict get $ch delay_th]}]
    set vlo [expr {$vdd * [dict get $ch slew_lo]}]
    set vhi [expr {$vdd * [dict get $ch slew_hi]}]
    set out {}
    foreach file [dict get $plan files] cl [dict get $plan loads] {
        set w [wave::read [file join $rundir $file]]
        set t [dict get $w time]
        set vin [dict get $w v(inp)]; set vz [dict get $w v(z)]
        set qdd [dict get $w v(qdd)]; set qin [dict get $w v(qin)]
        set idd [dict get $w i(vdd)]
        set e {}
        foreach {k dir name} {2 rise rise 4 fall fall} {
            set from [expr {$k * $S}]
            set tin [wave::cross $t $vin $vth $dir $from]
            dict set e $name [expr {([wave::cross $t $vz $vth $dir $from] - $tin) * 1e9}]
            lassign [expr {$dir eq "rise" ? [list $vlo $vhi] : [list $vhi $vlo]}] va vb
            set ta [wave::cross $t $vz $va $dir $from]
            dict set e ${name}_tr [expr {([wave::cross $t $vz $vb $dir $ta] - $ta) * 1e9}]
        }
        # the output must swing fully, or hold, as the slot plan says
        foreach {k want} {3 1 5 0 6 0 8 1} {
            set v [wave::at $t $vz [expr {$k * $S + $e0}]]
            if {abs($v - $want * $vdd) > 0.02 * $vdd} {
                error "[file tail $rundir] $file: Z=$v before slot $k, expected $want"
            }
        }
        foreach {k ename cname} {2 e_rise cap_rise 4 e_fall cap_fall 5 e_prise cap_prise 7 e_pfall cap_pfall} {
            set a [expr {$k * $S}]; set b [expr {($k + 1) * $S}]
            # supply energy, less leakage over the slot (pre-edge currents of
            # this slot and the next), less the charge the load took from VDD:
            # the load's own share is switching power, not internal power
            set esrc [expr {$vdd * [charge $t $qdd $a $b]}]
            set ilk0 [wave::at $t $idd [expr {$a + 0.5 * $e0}]]
            set ilk1 [wave::at $t $idd [expr {$b + 0.5 * $e0}]]
            set eleak [expr {-$vdd * 0.5 * ($ilk0 + $ilk1) * $S}]
            set dvz [expr {max(0.0, [wave::at $t $vz $b] - [wave::at $t $vz $a])}]
            set eload [expr {$vdd * $cl * 1e-12 * $dvz}]
            dict set e $ename [expr {($esrc - $eleak - $eload) * 1e12}]
            dict set e $cname [expr {abs([charge $t $qin $a $b]) / $vdd * 1e12}]
        }
        lappend out $e
    }
    return $out
}

# Leakage states (A B Z) in visiting order: every state the cell can hold.
proc char::leak_states {} {
    return {{0 0 0} {1 0 0} {1 1 1} {0 1 1} {0 0 0} {0 1 0} {1 1 1} {1 0 1}}
}
proc char::when {a b z} {
    set t {}
    foreach n {A B Z} v [list $a $b $z] { lappend t [expr {$v ? $n : "!$n"}] }
    return [join $t &]
}

# Stack nodes between series devices settle through leakage alone: a node
# charged through an nmos towards VDD-Vt creeps on for tens of us (one state
# is still 6% high after 2 us).  Hence 200 us holds, the current averaged
# over their last fifth; the steps grow to match, so this costs little.
proc char::leak_deck {netlist cell ports corner} {
    variable options
    set c [corner $corner]
    set vdd [dict get $c vdd]
    set hold 200.0
    set ramp 0.05
    set states [leak_states]
    set ea {}; set eb {}
    set pa 0; set pb 0
    set i 0
    foreach s $states {
        lassign $s a b z
        set t [expr {$i * $hold * 1000.0}]
        if {$a != $pa} { lappend ea [list $t [expr {$a ? "rise" : "fall"}] $ramp] }
        if {$b != $pb} { lappend eb [list $t [expr {$b ? "rise" : "fall"}] $ramp] }
        set pa $a; set pb $b
        incr i
    }
    set tstop [expr {[llength $states] * $hold * 1000.0}]
    set inst [instance dut $cell $ports [dict create Z z A ina B inb VDD vdd VSS vss]]
    set deck [fill leak.sp.in [list @CELL@ $cell @CORNER@ $corner @HOLD@ $hold \
        @MOS@ [dict get $c mos] @NETLIST@ $netlist @TEMP@ [dict get $c temp] @VDD@ $vdd \
        @OPTIONS@ $options @PWL_A@ [pwl $vdd $ea] @PWL_B@ [pwl $vdd $eb] @INST@ $inst \
        @TSTEP@ [ns [expr {$hold * 1000.0 / 20}]] @TSTOP@ [ns $tstop]]]
    return [list $deck [dict create vdd $vdd states $states hold $hold files wave_leak]]
}

# leak_results RUNDIR PLAN -> dict when -> leakage power (pW); repeated
# states averaged.  Current averaged over the last fifth of each hold.
proc char::leak_results {rundir plan} {
    set w [wave::read [file join $rundir wave_leak]]
    set t [dict get $w time]; set idd [dict get $w i(vdd)]; set vz [dict get $w v(z)]
    set vdd [dict get $plan vdd]
    set hold [expr {[dict get $plan hold] * 1e-6}]
    set acc {}
    set i 0
    foreach s [dict get $plan states] {
        lassign $s a b z
        set a0 [expr {($i + 0.8) * $hold}]; set a1 [expr {($i + 1) * $hold}]
        set v [wave::at $t $vz $a1]
        if {abs($v - $z * $vdd) > 0.02 * $vdd} { error "leak state $i: Z=$v, expected $z" }
        set iavg [expr {[wave::integ $t $idd $a0 $a1] / ($a1 - $a0)}]
        dict lappend acc [when $a $b $z] [expr {-$vdd * $iavg * 1e12}]
        incr i
    }
    set out {}
    dict for {w vals} $acc {
        dict set out $w [expr {[tcl::mathop::+ {*}$vals] / [llength $vals]}]
    }
    return $out
}
