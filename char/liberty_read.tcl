# Small Liberty reader: enough of the syntax for the files char/ writes and
# the kit's (groups, simple and complex attributes, quoted lists, comments,
# backslash continuations).  Used by char/specify.tcl, bench/ and tests/.
#
#   lib::parse FILE   -> tree: list of items, each one of
#                        {attr NAME VALUE} {complex NAME ARGS} {group TYPE ARGS ITEMS}
#   lib::flatten TREE -> dict path -> value, every figure of the file addressed
#                        by its groups, e.g.
#                        library(x)/cell(hap_c2_1)/pin(Z)/timing(A)/cell_rise/values
#                        (unnamed groups are named by their related_pin/when)
namespace eval lib {}

proc lib::tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {//[^\n]*} $text " " text
    regsub -all {\\\n} $text " " text
    set toks {}
    set re {"(?:[^"\\]|\\.)*"|[{}():;,]|[^\s{}():;,"]+}
    foreach t [regexp -all -inline $re $text] { lappend toks $t }
    return $toks
}

proc lib::unquote {s} {
    if {[string index $s 0] eq "\""} { return [string range $s 1 end-1] }
    return $s
}

# parse one statement list until "}" or the end; ::lib::pos walks ::lib::toks
proc lib::statements {} {
    variable toks; variable pos
    set items {}
    while {$pos < [llength $toks]} {
        set t [lindex $toks $pos]
        if {$t eq "\}"} { incr pos; return $items }
        if {$t eq ";"} { incr pos; continue }
        set name $t; incr pos
        set nx [lindex $toks $pos]
        if {$nx eq ":"} {
            incr pos
            set v {}
            while {[lindex $toks $pos] ne ";" && [lindex $toks $pos] ne "\}"} {
                lappend v [unquote [lindex $toks $pos]]; incr pos
            }
            if {[lindex $toks $pos] eq ";"} { incr pos }
            lappend items [list attr $name [join $v " "]]
        } elseif {$nx eq "("} {
            incr pos
            set args {}
            while {[lindex $toks $pos] ne ")"} {
                set a [lindex $toks $pos]; incr pos
                if {$a ne ","} { lappend args [unquote $a] }
                if {$pos >= [llength $toks]} { error "unterminated ( after $name" }
            }
            incr pos
            if {[lindex $toks $pos] eq "\{"} {
                incr pos
                lappend items [list group $name $args [statements]]
            } else {
                if {[lindex $toks $pos] eq ";"} { incr pos }
                lappend items [list complex $name $args]
            }
        } else {
            error "Liberty syntax near '$name $nx' (token $pos)"
        }
    }
    return $items
}

proc lib::parse {file} {
    variable toks; variable pos
    set f [open $file]; set text [read $f]; close $f
    set toks [tokens $text]
    set pos 0
    return [statements]
}

# numbers of a complex attribute's args ("0.1, 0.2", "0.3, 0.4") -> rows
proc lib::rows {args_} {
    set rows {}
    foreach a $args_ {
        lappend rows [lmap x [split $a ,] {string trim $x}]
    }
    return $rows
}

proc lib::attr {items name {default ""}} {
    foreach it $items {
        if {[lindex $it 0] eq "attr" && [lindex $it 1] eq $name} { return [lindex $it 2] }
    }
    return $default
}

proc lib::flatten {tree {prefix ""}} {
    set out {}
    set seen {}
    foreach it $tree {
        switch [lindex $it 0] {
            attr {
                set key $prefix[lindex $it 1]
                dict set out $key [lindex $it 2]
            }
            complex {
                set key $prefix[lindex $it 1]
                set n 1
                while {[dict exists $out $key]} { set key "$prefix[lindex $it 1]#[incr n]" }
                dict set out $key [rows [lindex $it 2]]
            }
            group {
                lassign $it - type gargs body
                set label [join $gargs ,]
                if {$label eq ""} {
                    set label [string trim "[attr $body related_pin] [attr $body when]"]
                }
                set key "$prefix$type\($label\)"
                if {[dict exists $seen $key]} {
                    dict incr seen $key
                    append key "#[dict get $seen $key]"
                } else {
                    dict set seen $key 1
                }
                set out [dict merge $out [flatten $body "$key/"]]
            }
        }
    }
    return $out
}

# group TREE PATH: items of the group at PATH, a list of {type label} pairs
# with labels as in flatten
proc lib::group {tree path} {
    set items $tree
    foreach step $path {
        lassign $step type label
        set hit ""
        foreach it $items {
            if {[lindex $it 0] ne "group" || [lindex $it 1] ne $type} continue
            set body [lindex $it 3]
            set l [join [lindex $it 2] ,]
            if {$l eq ""} { set l [string trim "[attr $body related_pin] [attr $body when]"] }
            if {$l eq $label} { set hit $body; break }
        }
        if {$hit eq ""} { error "no group $type\($label\) on path $path" }
        set items $hit
    }
    return $items
}

# table TREE CELL PIN RELATED KIND -> dict index_1 index_2 values variables
# (KIND cell_rise, rise_transition, ..; from timing() or, for *_power,
# internal_power() groups).  variables: the template's variable_1/variable_2.
proc lib::table {tree cell pin related kind} {
    set lib [lindex $tree 0]
    set libbody [lindex $lib 3]
    set g [expr {[string match *_power $kind] ? "internal_power" : "timing"}]
    set body [group $libbody [list [list cell $cell] [list pin $pin] [list $g $related]]]
    foreach it $body {
        if {[lindex $it 0] eq "group" && [lindex $it 1] eq $kind} {
            set template [lindex $it 2 0]
            if {[catch {group $libbody [list [list lu_table_template $template]]} t]} {
                set t [group $libbody [list [list power_lut_template $template]]]
            }
            set vars [list [attr $t variable_1] [attr $t variable_2]]
            set tb [lindex $it 3]
            set d [dict create variables $vars template $template]
            foreach c $tb {
                if {[lindex $c 0] eq "complex"} { dict set d [lindex $c 1] [rows [lindex $c 2]] }
            }
            dict set d index_1 [lindex [dict get $d index_1] 0]
            if {[dict exists $d index_2]} { dict set d index_2 [lindex [dict get $d index_2] 0] }
            return $d
        }
    }
    error "no $kind table for $cell/$pin related $related"
}
