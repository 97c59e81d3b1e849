# Gates and readers shared by tests/92_spec and tests/90_block: what the block
# run left behind (build/block/summary.tcl and the logs it names) is read back
# here and compared with the input netlist and spec.tcl.
namespace eval ::hapblock {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    # Numbers written by tools come back rounded (SDC: 4 decimals): equal
    # means within half the last written digit.
    variable sdc_tol 0.00005
    # A derate is a ratio of two sums of rounded delays: 1e-4 relative.
    variable derate_tol 1e-4
}

# the catalogue and what derives from it (hap::cell_list, hap::arcs ...)
source [file join $::hapblock::root tcl hap logic.tcl]

proc ::hapblock::slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }

# Runs block/run.tcl (reused while its inputs are unchanged) and returns the
# summary.  DRC/LVS verdicts (exit 3) are left to the tests; anything else
# that stops the run is an error.
proc ::hapblock::ensure_run {} {
    variable root
    set out [file join $root build block]
    set rc [catch {exec tclsh [file join $root block run.tcl] -out $out 2>@1} msg opts]
    if {$rc} {
        set ec [dict get $opts -errorcode]
        if {!([lindex $ec 0] eq "CHILDSTATUS" && [lindex $ec 2] == 3)} {
            error "block/run.tcl failed:\n[string range $msg end-3000 end]"
        }
    }
    return [slurp [file join $out summary.tcl]]
}

# --- gates -----------------------------------------------------------------
proc ::hapblock::within_abs {what x ref tol} {
    if {![string is double -strict $x] || abs($x - $ref) > $tol} {
        error "$what is $x, want $ref (+-$tol)"
    }
    return 1
}
proc ::hapblock::within_rel {what x ref tol} {
    if {![string is double -strict $x] || abs($x - $ref) > $tol * abs($ref)} {
        error "$what is $x, want $ref (+-[expr {$tol * 100}]%)"
    }
    return 1
}
proc ::hapblock::at_most {what n max} {
    if {![string is integer -strict $n] || $n > $max} { error "$what is $n, at most $max allowed" }
    return 1
}

# --- structural Verilog ------------------------------------------------------
# {ports {name dir ..} insts {name {cell C pins {pin net ..}}}} of a flat,
# named-connection netlist (what the block is written in and ORFS writes).
proc ::hapblock::parse_verilog {text} {
    regsub -all {//[^\n]*} $text {} text
    regsub -all {/\*.*?\*/} $text {} text
    set ports {}; set insts {}
    foreach stmt [split $text \;] {
        set s [string trim [regsub -all {\s+} $stmt { }]]
        if {$s eq "" || [regexp {^(module|endmodule|wire|assign)\M} $s]} {
            if {[regexp {^endmodule (.*)} $s -> rest]} { set s [string trim $rest] } else { continue }
            if {$s eq ""} continue
        }
        if {[regexp {^(input|output|inout) (.*)$} $s -> dir names]} {
            foreach n [split $names ,] { dict set ports [string trim $n] $dir }
        } elseif {[regexp {^(\S+) (\S+) \((.*)\)$} $s -> cell inst conns]} {
            set pins {}
            foreach {- pin net} [regexp -all -inline {\.(\w+)\s*\(\s*([^()\s]*)\s*\)} $conns] {
                dict set pins $pin $net
            }
            dict set insts $inst [dict create cell $cell pins $pins]
        } else {
            error "unparsed statement: $s"
        }
    }
    return [dict create ports $ports insts $insts]
}

# Differences between two parsed netlists; instances of cells matching one of
# the glob patterns in `ignore` (fill/tap cells) are left out of both.
proc ::hapblock::netlist_diff {a b {ignore {}}} {
    set keep {{insts ignore} {
        dict filter $insts script {n d} {
            set c [dict get $d cell]; set hit 0
            foreach p $ignore { if {[string match $p $c]} { set hit 1 } }
            expr {!$hit}
        }
    }}
    set ia [apply $keep [dict get $a insts] $ignore]
    set ib [apply $keep [dict get $b insts] $ignore]
    set diff {}
    if {[lsort -stride 2 [dict get $a ports]] ne [lsort -stride 2 [dict get $b ports]]} {
        lappend diff "ports [dict get $a ports] vs [dict get $b ports]"
    }
    foreach n [lsort -unique [concat [dict keys $ia] [dict keys $ib]]] {
        if {![dict exists $ia $n]} { lappend diff "extra instance $n ([dict get $ib $n cell])"; continue }
        if {![dict exists $ib $n]} { lappend diff "missing instance $n ([dict get $ia $n cell])"; continue }
        set da [dict get $ia $n]; set db [dict get $ib $n]
        if {[dict get $da cell] ne [dict get $db cell]} {
            lappend diff "$n is [dict get $db cell], was [dict get $da cell]"
        }
        set pa [lsort -stride 2 [dict get $da pins]]; set pb [lsort -stride 2 [dict get $db pins]]
        if {$pa ne $pb} { lappend diff "$n connects $pb, was $pa" }
    }
    return $diff
}
proc ::hapblock::same_netlist {a b {ignore {}}} {
    set d [netlist_diff $a $b $ignore]
    if {[llength $d]} { error "netlist changed: [join $d {; }]" }
    return 1
}

# Catalogue cells the parsed netlist lacks, and hap_* cells it holds that
# the catalogue lacks: the block must show every cell of the catalogue.
proc ::hapblock::uses_catalogue {parsed cells} {
    set used [lsort -unique [lmap d [dict values [dict get $parsed insts]] { dict get $d cell }]]
    set missing [lmap c $cells { if {$c in $used} continue; set c }]
    set unknown [lmap c $used { if {![string match hap_* $c] || $c in $cells} continue; set c }]
    if {[llength $missing] || [llength $unknown]} {
        error "catalogue cells missing {$missing}, hap cells not in the catalogue {$unknown}"
    }
    return 1
}

# --- STA -------------------------------------------------------------------
# insts: {inst {cell C output O inputs {..}}} as block/sta.tcl records them;
# through: {corner {inst {pin {max PATH min PATH}}}}, PATH a path summary
# (dict with slack) or {} where no path runs through the pin and the output.
# Every cell of `cells`, every input pin of it, every corner, max and min:
# some instance of the cell has a path through the pin, and every path found
# meets its slack (>= 0).
proc ::hapblock::paths_cover {insts through cells} {
    set bad {}
    dict for {c byinst} $through {
        foreach cell $cells {
            set of [dict keys [dict filter $insts script {i d} { expr {[dict get $d cell] eq $cell} }]]
            if {![llength $of]} { lappend bad "$c: no instance of $cell"; continue }
            foreach pin [dict get [hap::cell_info $cell] inputs] {
                foreach kind {max min} {
                    set n 0
                    foreach i $of {
                        if {![dict exists $byinst $i $pin $kind]} continue
                        set p [dict get $byinst $i $pin $kind]
                        if {$p eq ""} continue
                        incr n
                        set sl [dict get $p slack]
                        if {![string is double -strict $sl] || $sl < 0} { lappend bad "$c $kind $i/$pin slack $sl" }
                    }
                    if {!$n} { lappend bad "$c $kind: no path through $cell/$pin" }
                }
            }
        }
    }
    if {[llength $bad]} { error [join $bad {; }] }
    return 1
}

# Arcs the catalogue's function gives a cell: {pin edge ..}, edge the
# output's (rise|fall), each once.
proc ::hapblock::catalogue_arcs {cell} {
    set fam [dict get [hap::cell_info $cell] family]
    return [lsort -unique [lmap a [hap::arcs $fam] { list [dict get $a pin] [dict get $a out] }]]
}

# arcs: {corner {inst {pin {rise D fall D}}}} from the delay calculator;
# order: the corners, slowest first.  Every instance has exactly its cell's
# catalogue arcs, each with a delay > 0 on every corner, and each arc's
# delays fall strictly along `order`.
proc ::hapblock::arcs_ranked {insts arcs order} {
    set bad {}
    dict for {i d} $insts {
        set want [catalogue_arcs [dict get $d cell]]
        set seen [dict create]
        foreach c $order {
            if {![dict exists $arcs $c $i]} { lappend bad "$c: no arcs of $i"; continue }
            set got {}
            dict for {pin es} [dict get $arcs $c $i] {
                dict for {e v} $es {
                    lappend got [list $pin $e]
                    if {![string is double -strict $v] || $v <= 0} { lappend bad "$c $i $pin $e delay '$v'" }
                    dict set seen [list $pin $e] $c $v
                }
            }
            if {[lsort -unique $got] ne $want} { lappend bad "$c $i arcs {[lsort $got]}, the catalogue's {$want}" }
        }
        dict for {arc byc} $seen {
            for {set k 1} {$k < [llength $order]} {incr k} {
                set a [lindex $order $k-1]; set b [lindex $order $k]
                if {![dict exists $byc $a] || ![dict exists $byc $b]} continue
                if {!([dict get $byc $a] > [dict get $byc $b])} {
                    lappend bad "$i [join $arc { }]: $a [dict get $byc $a] not above $b [dict get $byc $b]"
                }
            }
        }
    }
    if {[llength $bad]} { error [join $bad {; }] }
    return 1
}

# --- SDC -------------------------------------------------------------------
# Reads an SDC in a safe interpreter whose commands only record their
# arguments; a command it does not know is an error (nothing slips by).
# Returns {clocks {name {period P sources S}} uncertainty {clk v}
#          input_delay {port {v clk}} output_delay {..} load {port v}
#          input_transition {port v} max_transition v max_capacitance v}
proc ::hapblock::read_sdc {file ports} {
    set i [interp create -safe]
    set ins [dict keys [dict filter $ports value input]]
    set outs [dict keys [dict filter $ports value output]]
    $i eval [list set ::ins $ins]
    $i eval [list set ::outs $outs]
    $i eval {
        set ::r [dict create]
        proc opts {args} {
            # splits -flag [value] pairs from positional arguments
            set o {}; set pos {}
            set flags {-name -period -waveform -clock -min -max -add_delay -pin_load -wire_load -rise -fall -setup -hold}
            set valued {-name -period -waveform -clock}
            for {set k 0} {$k < [llength $args]} {incr k} {
                set a [lindex $args $k]
                if {$a in $valued} { dict set o $a [lindex $args [incr k]] } \
                elseif {$a in $flags} { dict set o $a 1 } \
                elseif {[string index $a 0] eq "-"} { error "unknown option $a" } \
                else { lappend pos $a }
            }
            return [list $o $pos]
        }
        proc current_design {args} {}
        proc get_clocks {args} { return [lindex $args end] }
        proc get_ports {args} { return [lindex $args end] }
        proc all_inputs {} { return $::ins }
        proc all_outputs {} { return $::outs }
        proc create_clock {args} {
            lassign [opts {*}$args] o pos
            dict set ::r clocks [dict get $o -name] [dict create period [dict get $o -period] sources [join $pos]]
        }
        proc set_clock_uncertainty {args} {
            lassign [opts {*}$args] o pos
            foreach c [join [lrange $pos 1 end]] { dict set ::r uncertainty $c [lindex $pos 0] }
        }
        foreach k {input_delay output_delay} {
            proc set_$k {args} [string map [list @K@ $k] {
                lassign [opts {*}$args] o pos
                foreach p [join [lrange $pos 1 end]] {
                    dict set ::r @K@ $p [list [lindex $pos 0] [dict get $o -clock]]
                }
            }]
        }
        foreach k {load input_transition} {
            proc set_$k {args} [string map [list @K@ $k] {
                lassign [opts {*}$args] o pos
                foreach p [join [lrange $pos 1 end]] { dict set ::r @K@ $p [lindex $pos 0] }
            }]
        }
        foreach k {max_transition max_capacitance} {
            proc set_$k {args} [string map [list @K@ $k] {
                lassign [opts {*}$args] o pos
                dict set ::r @K@ [lindex $pos 0]
            }]
        }
    }
    set rc [catch {$i eval [slurp $file]} err]
    set r [$i eval {set ::r}]
    interp delete $i
    if {$rc} { error "$file: $err" }
    return $r
}

# Every value of the SDC against spec.tcl's sdc and limits keys.
proc ::hapblock::sdc_matches_spec {r spec ports {tol {}}} {
    variable sdc_tol
    if {$tol eq ""} { set tol $sdc_tol }
    set s [dict get $spec sdc]; set l [dict get $spec limits]
    set clk [dict get $s clock_name]
    set bad {}
    set num {{what x ref} {
        upvar bad bad tol tol
        if {[catch {::hapblock::within_abs $what $x $ref $tol} m]} { lappend bad $m }
    }}
    if {![dict exists $r clocks $clk]} {
        lappend bad "no clock $clk"
    } else {
        apply $num "$clk period" [dict get $r clocks $clk period] [dict get $s clock_period]
        if {[dict get $r clocks $clk sources] ne ""} { lappend bad "$clk is not virtual" }
    }
    if {[dict size [dict get $r clocks]] != 1} { lappend bad "clocks [dict keys [dict get $r clocks]]" }
    if {![dict exists $r uncertainty $clk]} { lappend bad "no uncertainty on $clk" } else {
        apply $num "$clk uncertainty" [dict get $r uncertainty $clk] [dict get $s clock_uncertainty]
    }
    foreach {key dir} {input_delay input output_delay output} {
        foreach p [dict keys [dict filter $ports value $dir]] {
            if {![dict exists $r $key $p]} { lappend bad "no $key on $p"; continue }
            lassign [dict get $r $key $p] v c
            apply $num "$key $p" $v [dict get $s $key]
            if {$c ne $clk} { lappend bad "$key $p against $c" }
        }
    }
    foreach {key dir} {input_transition input load output} {
        foreach p [dict keys [dict filter $ports value $dir]] {
            if {![dict exists $r $key $p]} { lappend bad "no $key on $p"; continue }
            apply $num "$key $p" [dict get $r $key $p] [dict get $s $key]
        }
    }
    foreach key {max_transition max_capacitance} {
        if {![dict exists $r $key]} { lappend bad "no $key"; continue }
        apply $num $key [dict get $r $key] [dict get $l $key]
    }
    if {[llength $bad]} { error [join $bad {; }] }
    return 1
}

# --- logs --------------------------------------------------------------------
# Lines of a log (or of every log in a list) that match a regexp, as lists of
# the capture groups.
proc ::hapblock::grep_log {files re} {
    set hits {}
    foreach f $files {
        foreach line [split [slurp $f] \n] {
            set m [regexp -inline -- $re $line]
            if {[llength $m]} { lappend hits [lrange $m 1 end] }
        }
    }
    return $hits
}

# Liberty header attribute (library level, before the first cell).
proc ::hapblock::lib_header {file attr} {
    set t [slurp $file]
    set head $t
    if {[regexp -indices {\mcell\s*\(} $t at]} { set head [string range $t 0 [lindex $at 0]] }
    if {![regexp "\\m$attr\\s*:\\s*\"?(\[^\";\\s\]+)\"?\\s*;" $head -> v]} {
        error "$file: no $attr in the library header"
    }
    return $v
}
