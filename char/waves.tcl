# Waveform arithmetic on ngspice `wrdata` files (wr_singlescale, wr_vecnames):
# the characterizer measures here, in Tcl, not with .measure.  Charges are
# not integrated from current samples at all (with the large steps used, any
# quadrature of them is off by up to 25% on a gate charge: ngspice takes
# backward-Euler steps after breakpoints); they come from integrator nodes in
# the deck (arc.sp.in).  integ here only averages slowly varying signals.
namespace eval wave {}

# read FILE -> dict name -> list of values (names as in the header, "time" first)
proc wave::read {file} {
    set f [open $file]; set lines [split [string trim [::read $f]] \n]; close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    set cols {}
    foreach n $names { dict set cols $n {} }
    foreach line [lrange $lines 1 end] {
        foreach n $names v [regexp -all -inline {\S+} $line] { dict lappend cols $n $v }
    }
    # ngspice repeats a point at breakpoints; keep time strictly increasing
    set t [dict get $cols time]
    set keep {}
    set last -1e99
    for {set i 0} {$i < [llength $t]} {incr i} {
        if {[lindex $t $i] > $last} { lappend keep $i; set last [lindex $t $i] }
    }
    set out {}
    foreach n $names {
        set col [dict get $cols $n]
        set c {}
        foreach i $keep { lappend c [lindex $col $i] }
        dict set out $n $c
    }
    return $out
}

# index of the last point with t <= x (binary search)
proc wave::locate {t x} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    if {$x < [lindex $t 0] || $x > [lindex $t end]} { error "time $x outside the run" }
    while {$hi - $lo > 1} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] <= $x} { set lo $mid } else { set hi $mid }
    }
    return $lo
}

# value of Y at time X, linear between points
proc wave::at {t y x} {
    set i [locate $t $x]
    if {$i >= [llength $t] - 1} { return [lindex $y end] }
    set t0 [lindex $t $i]; set t1 [lindex $t $i+1]
    set y0 [lindex $y $i]; set y1 [lindex $y $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $t0) / ($t1 - $t0)}]
}

# first time after FROM that Y crosses LEVEL in direction DIR (rise|fall)
proc wave::cross {t y level dir from} {
    set i [locate $t $from]
    set n [llength $t]
    for {} {$i < $n - 1} {incr i} {
        set y0 [lindex $y $i]; set y1 [lindex $y $i+1]
        if {($dir eq "rise" && $y0 < $level && $y1 >= $level)
                || ($dir eq "fall" && $y0 > $level && $y1 <= $level)} {
            set t0 [lindex $t $i]; set t1 [lindex $t $i+1]
            return [expr {$t0 + ($level - $y0) * ($t1 - $t0) / ($y1 - $y0)}]
        }
    }
    error "no $dir crossing of $level after $from"
}

# trapezoid integral of Y over [A, B]
proc wave::integ {t y a b} {
    set ia [locate $t $a]; set ib [locate $t $b]
    set s 0.0
    set px $a; set py [at $t $y $a]
    for {set i [expr {$ia + 1}]} {$i <= $ib} {incr i} {
        set x [lindex $t $i]; set v [lindex $y $i]
        set s [expr {$s + 0.5 * ($x - $px) * ($v + $py)}]
        set px $x; set py $v
    }
    set v [at $t $y $b]
    return [expr {$s + 0.5 * ($b - $px) * ($v + $py)}]
}
