# Figure-by-figure comparison of two Liberty files (the committed one and a
# fresh characterizer run): same groups, same attributes, same words, and
# every number within 1%, or within 0.5 ps for times.
source [file join [file dirname [info script]] liberty_read.tcl]
namespace eval lib {
    variable rel 0.01
    variable abs_time 0.0005
}

# is_time PATH: does the figure at PATH hold times in the library's time unit
# (delay/transition tables and their slew axis, max_transition)?
proc lib::is_time {path} {
    if {[regexp {/(cell_rise|cell_fall|rise_transition|fall_transition)\([^/]*\)/(values|index_1)$} $path]} { return 1 }
    if {[regexp {/(rise_power|fall_power)\([^/]*\)/index_1$} $path]} { return 1 }
    if {[regexp {/index_1$} $path] && [regexp {template\(} $path]} { return 1 }
    return [regexp {(max_transition|default_max_transition)$} $path]
}

# near PATH A B: the gate for one number
proc lib::near {path a b} {
    variable rel; variable abs_time
    set lim [expr {$rel * abs($b)}]
    if {[is_time $path]} { set lim [expr {max($lim, $abs_time)}] }
    if {abs($a - $b) > $lim} {
        error [format "%s: %.6g vs %.6g (off %.3g, limit %.3g)" $path $a $b [expr {abs($a - $b)}] $lim]
    }
    return 1
}

# compare_flat FLAT_NEW FLAT_REF -> list of differences (empty when equal)
proc lib::compare_flat {new ref} {
    set diffs {}
    foreach k [dict keys $ref] {
        if {![dict exists $new $k]} { lappend diffs "$k: missing"; continue }
    }
    foreach k [dict keys $new] {
        if {![dict exists $ref $k]} { lappend diffs "$k: not in the reference"; continue }
        set a [dict get $new $k]; set b [dict get $ref $k]
        set fa [concat {*}$a]; set fb [concat {*}$b]
        if {[llength $fa] != [llength $fb]} { lappend diffs "$k: $a vs $b"; continue }
        foreach x $fa y $fb {
            if {[string is double -strict $x] && [string is double -strict $y]} {
                if {[catch {near $k $x $y} err]} { lappend diffs $err; break }
            } elseif {$x ne $y} {
                lappend diffs "$k: '$a' vs '$b'"; break
            }
        }
    }
    return $diffs
}

# compare NEWFILE REFFILE: raises listing every difference
proc lib::compare {new ref} {
    set d [compare_flat [flatten [parse $new]] [flatten [parse $ref]]]
    if {[llength $d]} {
        error "[file tail $new] vs [file tail $ref]: [llength $d] differences\n  [join [lrange $d 0 30] "\n  "]"
    }
    return 1
}
