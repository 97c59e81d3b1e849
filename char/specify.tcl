#!/usr/bin/env tclsh
# Writes the specify delays of cells/hap_c2_1/hap_c2_1.v from the typ Liberty:
# the lines between `// BEGIN LIBERTY DELAYS` and `// END LIBERTY DELAYS`
# (nothing else in the file is touched).
#
#   tclsh char/specify.tcl ?-lib FILE? ?-v FILE?
#
# Each path gets (rise, fall) = the arc's cell_rise and cell_fall at the
# tables' first index point (smallest input slew, smallest load): the
# delay of a lightly loaded cell driven by a sharp edge, in ns to 1 ps.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec.tcl]
source [file join $here liberty_read.tcl]

namespace eval specify {
    variable cell hap_c2_1
}

# delays LIBFILE -> dict pin -> {rise fall} at the first index point, plus
# the point itself under the key "point"
proc specify::delays {libfile} {
    variable cell
    set tree [lib::parse $libfile]
    set out {}
    foreach pin {A B} {
        set r [lib::table $tree $cell Z $pin cell_rise]
        set f [lib::table $tree $cell Z $pin cell_fall]
        dict set out $pin [list [lindex [dict get $r values] 0 0] [lindex [dict get $f values] 0 0]]
        dict set out point [list [lindex [dict get $r index_1] 0] [lindex [dict get $r index_2] 0]]
    }
    return $out
}

# block LIBFILE -> the lines that go between the markers
proc specify::block {libfile indent} {
    set d [delays $libfile]
    lassign [dict get $d point] slew load
    set lines [list "${indent}// char/specify.tcl from [file tail $libfile]: (rise, fall) = cell_rise," \
        "${indent}// cell_fall at the first index point (input slew $slew ns, load $load pF)"]
    foreach pin {A B} {
        lassign [dict get $d $pin] r f
        lappend lines [format "%s(%s => Z) = (%.3f, %.3f);" $indent $pin $r $f]
    }
    return $lines
}

# near NAME V L: a delay in the .v (ps-rounded ns) against the Liberty's
proc specify::near {name v l} {
    if {abs($v - $l) > 0.0005} {
        error [format "%s: .v has %.4f ns, Liberty %.6f ns (more than 0.5 ps off)" $name $v $l]
    }
    return 1
}

# check VFILE LIBFILE: the block's delays are LIBFILE's first index point
proc specify::check {vfile libfile} {
    set f [open $vfile]; set text [read $f]; close $f
    if {![regexp {//\s*BEGIN LIBERTY DELAYS[^\n]*\n(.*?)//\s*END LIBERTY DELAYS} $text -> block]} {
        error "$vfile has no BEGIN/END LIBERTY DELAYS block"
    }
    if {![string match "*first index point*" $block]} { error "the block does not say which table point it holds" }
    set d [delays $libfile]
    foreach pin {A B} {
        if {![regexp "\\(\\s*$pin\\s*=>\\s*Z\\s*\\)\\s*=\\s*\\(\\s*(\[0-9.\]+)\\s*,\\s*(\[0-9.\]+)\\s*\\)" $block -> r f]} {
            error "no ($pin => Z) = (rise, fall) in the block"
        }
        lassign [dict get $d $pin] lr lf
        near "$pin=>Z rise" $r $lr
        near "$pin=>Z fall" $f $lf
    }
    return 1
}

# rewrite VFILE's block in place (unchanged file when already current)
proc specify::rewrite {vfile libfile} {
    set f [open $vfile]; set text [read $f]; close $f
    set lines [split $text \n]
    set b [lsearch -regexp $lines {//\s*BEGIN LIBERTY DELAYS}]
    set e [lsearch -regexp $lines {//\s*END LIBERTY DELAYS}]
    if {$b < 0 || $e < $b} { error "$vfile has no BEGIN/END LIBERTY DELAYS block" }
    regexp {^\s*} [lindex $lines $b] indent
    set new [concat [lrange $lines 0 $b] [block $libfile $indent] [lrange $lines $e end]]
    set out [join $new \n]
    if {$out ne $text} {
        set f [open $vfile w]; puts -nonewline $f $out; close $f
    }
    return $vfile
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set opt [dict create \
        -lib [file join $root lib [dict get $::hapspec corners typ lib]] \
        -v [file join $root cells $specify::cell $specify::cell.v]]
    foreach {k v} $argv {
        if {![dict exists $opt $k]} { puts stderr "unknown option $k"; exit 2 }
        dict set opt $k $v
    }
    puts "specify: [specify::rewrite [dict get $opt -v] [dict get $opt -lib]]"
}
