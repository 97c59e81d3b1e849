# Shared code for the transistor-level benches of sim/: spec access, netlist
# preparation, the stimulus tables, deck writing, ngspice and Icarus runs.
# Units inside: ns, pF, V (the Liberty's); decks get explicit suffixes.
namespace eval hapsim {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable build [file join $root build]
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable kit [file join $pdk_root ihp-sg13g2]
    variable runtimes {}
    variable last_warnings {}
    # a log line that marks an ngspice run failed, whatever its exit status
    variable fail_re {^\s*(Error|.*[Ff]atal|.*[Tt]imestep too small|.*aborted)}
}
source [file join $hapsim::root spec.tcl]
# the catalogue and what derives from it: pins, tours, cycles, expected outputs
source [file join $hapsim::root tcl hap logic.tcl]
# The kit's .spiceinit reads $PDK; the machine default is another kit.
set ::env(PDK) ihp-sg13g2
set ::env(PDK_ROOT) $hapsim::pdk_root

proc hapsim::spec {args} { return [dict get $::hapspec {*}$args] }

# lef_size LEF MACRO: the macro's SIZE, {width height area} (um, um^2).  The
# macro is found first: one regexp over a kit LEF with a lazy quantifier
# takes minutes (Tcl regexps take one greediness for the whole).
proc hapsim::lef_size {lef macro} {
    set f [open $lef]; set t [read $f]; close $f
    set i [string first "MACRO $macro\n" $t]
    if {$i < 0} { set i [string first "MACRO $macro " $t] }
    if {$i < 0 || ![regexp -start $i {SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;} $t -> w h]} {
        error "no SIZE for $macro in $lef"
    }
    return [list $w $h [expr {$w * $h}]]
}

# corner NAME: dict vdd temp mos (from spec.tcl).
proc hapsim::corner {name} { return [spec corners $name] }

# The cell's pins as the benches use them: dict family output inputs
# sequential (pin names as the catalogue spells them; deck nodes are their
# lower-case forms).
proc hapsim::cell_pins {cell} {
    set i [hap::cell_info $cell]
    return [dict create cell $cell family [dict get $i family] output [dict get $i output] \
                inputs [dict get $i inputs] sequential [dict get $i sequential] \
                kitref [dict get $i kitref]]
}
# Bench node of a pin.
proc hapsim::node {pin} { return [string tolower $pin] }

# Default paths of the cell's views (the default cell is the one the README's
# and the datasheet's figures are for: tests/95_report calls without one).
proc hapsim::cell_paths {{cell hap_c2_1}} {
    variable root; variable build
    set v [file join $build views $cell]
    return [dict create pex [file join $v $cell.pex.spice] \
                cdl [file join $root cells $cell $cell.cdl] \
                lef [file join $v $cell.lef] gds [file join $v $cell.gds] \
                verilog [file join $root cells $cell $cell.v]]
}

# Which netlist the function/energy benches use now: the extraction once it
# exists, the CDL written from the circuit until then; {none ""} when the
# cell has neither.
proc hapsim::dut_netlist {{cell hap_c2_1}} {
    set p [cell_paths $cell]
    if {[file exists [dict get $p pex]]} { return [list pex [dict get $p pex]] }
    if {[file exists [dict get $p cdl]]} { return [list cdl [dict get $p cdl]] }
    return [list none ""]
}

# ---------------------------------------------------------------- netlists
# Join SPICE continuation lines; returns a list of logical lines.
proc hapsim::spice_lines {text} {
    set out {}
    foreach l [split [string map {"\r" ""} $text] \n] {
        if {[string match +* $l] && [llength $out]} {
            lset out end "[lindex $out end] [string range $l 1 end]"
        } else { lappend out $l }
    }
    return $out
}

proc hapsim::is_mos_model {m} { return [regexp -nocase {^sg13_(lv|hv)_(n|p)mos$} $m] }

# prep_netlist SRC DST ?PRE_LAYOUT?: writes a simulable copy of SRC into DST:
# CDL M cards become X cards (the kit's MOS are subcircuits), and when
# PRE_LAYOUT is given every kit MOS card gets pre_layout=PRE_LAYOUT (a value
# already on the card is replaced); an element name repeated within a
# subcircuit gets a suffix.
# Returns dict subckt ports nodes mos caps renamed.
proc hapsim::prep_netlist {src dst {pre_layout ""}} {
    set f [open $src]; set text [read $f]; close $f
    set out {}; set subckt ""; set ports {}; set mos {}; set caps {}
    set seen [dict create]; set dups 0
    foreach l [spice_lines $text] {
        set t [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $t -> name rest]} {
            # names are unique within a subcircuit (a hierarchical netlist's
            # cells each start again)
            set seen [dict create]
            if {$subckt eq ""} {
                set subckt $name
                foreach w $rest { if {![string match *=* $w]} { lappend ports $w } }
            }
        } elseif {[regexp -nocase {^[mx]} $t] && ![string match *=* [lindex $t 0]]} {
            # device card: find the model (first word with no '=' after the nodes)
            set words [regexp -all -inline {\S+} $t]
            set idx -1
            for {set i 1} {$i < [llength $words]} {incr i} {
                if {[is_mos_model [lindex $words $i]]} { set idx $i; break }
            }
            if {$idx == 5} {
                set inst [lindex $words 0]
                if {[string match -nocase m* $inst]} { set inst X$inst }
                set params [lrange $words 6 end]
                if {$pre_layout ne ""} {
                    set params [lsearch -all -inline -not -regexp $params {(?i)^pre_layout=}]
                    lappend params pre_layout=$pre_layout
                }
                set t [join [concat [list $inst] [lrange $words 1 5] $params] " "]
                lappend mos [list $inst {*}[lrange $words 1 5]]
            }
        } elseif {[regexp -nocase {^c\S*\s+(\S+)\s+(\S+)\s+(\S+)} $t -> n1 n2 val]} {
            lappend caps [list $n1 $n2 [spice_number $val]]
        }
        # element names must be unique for ngspice; an extraction post-pass
        # may leave repeats (seen: C cards of floating nodes) -- rename them
        if {[regexp {^([A-Za-z]\S*)(\s.*)?$} $t -> ename rest] && ![string match .* $ename]} {
            set key [string tolower $ename]
            if {[dict exists $seen $key]} {
                set k 1
                while {[dict exists $seen ${key}_dup$k]} { incr k }
                set ename ${ename}_dup$k
                set key [string tolower $ename]
                set t $ename$rest
                incr dups
            }
            dict set seen $key 1
        }
        lappend out $t
    }
    if {$subckt eq ""} { error "no .subckt in $src" }
    file mkdir [file dirname $dst]
    set f [open $dst w]; puts $f [join $out \n]; close $f
    set nodes {}
    foreach m $mos { foreach n [lrange $m 1 4] { dict set nodes [string tolower $n] 1 } }
    foreach c $caps { foreach n [lrange $c 0 1] { dict set nodes [string tolower $n] 1 } }
    return [dict create subckt $subckt ports $ports nodes [dict keys $nodes] mos $mos caps $caps \
                renamed $dups]
}

# pre_layout_cards TEXT PRE_LAYOUT: the number of kit MOS cards in a deck or
# netlist TEXT, each carrying pre_layout=PRE_LAYOUT once and no other value;
# raises naming the first card that does not, and when there is no MOS card.
proc hapsim::pre_layout_cards {text pre_layout} {
    set n 0
    foreach l [spice_lines $text] {
        set w [regexp -all -inline {\S+} $l]
        if {[llength $w] > 5 && [is_mos_model [lindex $w 5]]} {
            # exactly one pre_layout= on the card, the one wanted
            if {[lsearch -all -inline -regexp $w {(?i)^pre_layout=}] ne [list pre_layout=$pre_layout]} {
                error "not (only) pre_layout=$pre_layout: $l"
            }
            incr n
        }
    }
    if {!$n} { error "no kit MOS card" }
    return $n
}

# interp1 XS YS X: linear in XS (ascending), straight on past the ends.
proc hapsim::interp1 {xs ys x} {
    set n [llength $xs]
    if {$n == 1} { return [lindex $ys 0] }
    set i 0
    while {$i < $n - 2 && $x > [lindex $xs $i+1]} { incr i }
    set x0 [lindex $xs $i]; set x1 [lindex $xs $i+1]
    set y0 [lindex $ys $i]; set y1 [lindex $ys $i+1]
    return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / double($x1 - $x0)}]
}
# SPICE number with scale suffix -> float.
proc hapsim::spice_number {s} {
    set s [string tolower $s]
    if {![regexp {^([-+0-9.e]+?)(meg|mil|[fpnumkgt])?[a-z]*$} $s -> num sfx]} { error "bad number $s" }
    set mult [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 mil 25.4e-6} $sfx]
    return [expr {double($num) * $mult}]
}

# with_cell INFO CELL: INFO (a prep_netlist/kitref_netlist dict) with the
# cell's pins added, so the benches know which ports are which.
proc hapsim::with_cell {info cell} {
    return [dict merge $info [cell_pins $cell]]
}

# Bench node of a DUT port: the cell's pins by name (so the extraction's port
# order does not matter); substrate/well ports Magic may add go to the rails.
proc hapsim::port_node {info p} {
    set pins [lmap x [concat [list [dict get $info output]] [dict get $info inputs]] {node $x}]
    set l [string tolower $p]
    if {$l in $pins} { return $l }
    switch -regexp -- $l {
        {^vdd$} - {^vpwr$} - {^w_} - {nwell} { return vdd }
        {^vss$} - {^vgnd$} - {^vsubs$} - {sub} - {^0$} { return 0 }
    }
    error "DUT port $p: no bench node for it (pins: [join $pins {, }])"
}
# The instance line for the DUT.
proc hapsim::dut_card {info} {
    set conn [lmap p [dict get $info ports] {port_node $info $p}]
    return "Xdut [join $conn] [dict get $info subckt]"
}

# The kit neighbour of CELL (hap::cell_info's kitref: kit cells and their
# wiring, nodes named as the cell's pins are its ports) as one subcircuit
# kit_CELL with ports: output, inputs, VDD, VSS.
# MODE schematic: the kit's schematic netlists (pre-layout), included where
# they lie.  MODE pex: the kit cells' GDS extracted by Magic like hap cells,
# with the spec's extracted pre_layout (the wires between the kit cells are
# still ideal).  Returns a netlist info dict (no flat devices: no C*V^2).
# kitref_sha NETLIST: the sha256 of a kitref_netlist file and of every file
# it includes, in order (what the kit neighbour's Liberty was made from)
proc hapsim::kitref_sha {netlist} {
    set f [open $netlist rb]; set text [read $f]; close $f
    # the included files by name, not by the folder they were written in
    regsub -all -line {^\.include (\S*/)?(\S+)$} $text {.include \2} all
    foreach {- inc} [regexp -all -inline -line {^\.include (\S+)$} $text] {
        set f [open $inc rb]; append all [file tail $inc] \n [read $f]; close $f
    }
    set tmp [file join [file dirname [file normalize $netlist]] .kitref_sha_[pid]]
    set f [open $tmp wb]; puts -nonewline $f $all; close $f
    set sha [lindex [exec sha256sum $tmp] 0]
    file delete $tmp
    return $sha
}
proc hapsim::kitref_netlist {cell dst {mode schematic}} {
    variable kit; variable build
    set pins [cell_pins $cell]
    set net [dict get $pins kitref net]
    set cells [lsort -unique [lmap {i c conn} $net {set c}]]
    set incs {}
    set ports {}
    if {$mode eq "schematic"} {
        set lib [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
        set f [open $lib]; set t [read $f]; close $f
        foreach c $cells {
            if {![regexp -nocase "\n\\.subckt $c (\[^\n\]*)" $t -> p]} { error "no $c in $lib" }
            dict set ports $c $p
        }
        lappend incs $lib
    } elseif {$mode eq "pex"} {
        foreach c $cells {
            set sp [file join [file dirname $dst] $c.spice]
            set info [prep_netlist [kit_extraction $c] $sp [spec extracted pre_layout]]
            dict set ports $c [dict get $info ports]
            lappend incs $sp
        }
    } else { error "kitref_netlist: mode $mode (schematic or pex)" }
    set sub kit_$cell
    set cports [concat [list [dict get $pins output]] [dict get $pins inputs] {VDD VSS}]
    file mkdir [file dirname $dst]
    set f [open $dst w]
    puts $f "* kit neighbour of $cell: [dict get $pins kitref name] ($mode netlists)"
    foreach i $incs { puts $f ".include $i" }
    puts $f ".subckt $sub [join $cports]"
    foreach {name c conn} $net {
        set conn [dict merge {VDD VDD VSS VSS} $conn]
        set nodes {}
        foreach p [dict get $ports $c] {
            set u [string toupper $p]
            if {[dict exists $conn $u]} { lappend nodes [dict get $conn $u]; continue }
            # well/substrate ports an extraction may add
            switch -regexp -- [string tolower $p] {
                {^w_} - {nwell} { lappend nodes VDD }
                {^vsubs$} - {sub} { lappend nodes VSS }
                default { error "kit neighbour of $cell: $name ($c) port $p not wired in the catalogue" }
            }
        }
        puts $f "$name [join $nodes] $c"
    }
    puts $f ".ends"
    close $f
    return [with_cell [dict create subckt $sub ports $cports nodes {} mos {} caps {}] $cell]
}

# kit_extraction KITCELL: the kit cell's GDS extracted by Magic (the views'
# commands), cached in build/sim/kitcells/KITCELL.pex.spice.  Each caller
# extracts in a folder of its own and renames the result into place, so two
# benches running at once never read a half-written file.
proc hapsim::kit_extraction {c} {
    variable kit; variable build; variable root
    set gds [file join $kit libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
    set d [file join $build sim kitcells]
    set pex [file join $d $c.pex.spice]
    set fresh [file exists $pex]
    foreach dep [list $gds [file join $root hapcel.magicrc] [file join $root tcl hap views.tcl]] {
        if {$fresh && [file mtime $dep] > [file mtime $pex]} { set fresh 0 }
    }
    if {!$fresh} {
        set tmp [file join $d tmp_[pid]_$c]
        file rename -force [magic_extract $gds $c $tmp] $pex
        file delete -force $tmp
    }
    return $pex
}

# ---------------------------------------------------------------- stimulus
# ONE table per bench, rows {value-per-input ... note} in the cell's input
# order; row k is applied at t0 + k*phase, from all inputs low.
# Function table: the catalogue's tour (every single-input edge from every
# stable state, then all inputs together).
proc hapsim::func_table {cell} {
    return [hap::tour [dict get [cell_pins $cell] family]]
}
# Cycle table: the catalogue's cycle (every input completes the output's rise
# once, the inputs return low after each).  Delays and energies come from it.
proc hapsim::cycle_table {cell} {
    return [hap::cycle [dict get [cell_pins $cell] family]]
}
# The output expected after each row (first: before row 0).
proc hapsim::expected {cell table} {
    return [hap::expect [dict get [cell_pins $cell] family] $table]
}

# table_events CELL TABLE: per row, what happened: dict k, pins (the inputs
# that changed), pin (the first of them), in (its edge), out (the output's
# edge: rise|fall|none), when (the other inputs' values, hap::when form).
proc hapsim::table_events {cell table} {
    set ins [dict get [cell_pins $cell] inputs]
    set exp [expected $cell $table]
    set prev [lrepeat [llength $ins] 0]
    set out {}
    set k 0
    foreach row $table {
        set vals [lrange $row 0 end-1]
        set changed {}
        foreach p $ins a $prev b $vals { if {$a != $b} { lappend changed $p } }
        set z0 [lindex $exp $k]; set z1 [lindex $exp [expr {$k+1}]]
        set pin [lindex $changed 0]
        set others {}
        foreach p $ins b $vals { if {$p ni $changed} { dict set others $p $b } }
        lappend out [dict create k $k pins $changed pin $pin \
            in [expr {$pin eq "" ? "none" : ([lindex $vals [lsearch $ins $pin]] ? "rise" : "fall")}] \
            out [expr {$z0 == $z1 ? "none" : ($z1 ? "rise" : "fall")}] \
            when [hap::when $others]]
        set prev $vals
        incr k
    }
    return $out
}

# table_cycles TABLE: the rows of each full cycle, {first last} pairs; a
# cycle ends where every input is low again.
proc hapsim::table_cycles {table} {
    set out {}; set first 0; set k 0
    foreach row $table {
        if {[lsearch -exact -not [lrange $row 0 end-1] 0] < 0} {
            lappend out [list $first $k]
            set first [expr {$k+1}]
        }
        incr k
    }
    return $out
}

# Timing of a table: edge k starts at t0 + k*phase, ramps over slew/(hi-lo)
# (the Liberty's 20-80 % slew), crosses 50 % half way; the output is sampled
# at 90 %.
proc hapsim::timing {slew} {
    set phase [spec sim phase]
    set ramp [expr {$slew / ([spec char slew_hi] - [spec char slew_lo])}]
    return [dict create t0 $phase phase $phase ramp $ramp]
}
proc hapsim::edge_time {tm k} { return [expr {[dict get $tm t0] + $k * [dict get $tm phase]}] }
proc hapsim::sample_time {tm k} {
    return [expr {[edge_time $tm $k] + 0.9 * [dict get $tm phase]}]
}
proc hapsim::stop_time {tm n} { return [edge_time $tm $n] }

# PWL source text for column COL (input number) of TABLE.
proc hapsim::pwl {name node table col tm vdd} {
    set v 0; set pts [list 0 0]
    set k 0
    foreach row $table {
        set nv [lindex $row $col]
        if {$nv != $v} {
            set te [edge_time $tm $k]
            lappend pts [format %.6fn $te] [expr {$v * $vdd}] \
                [format %.6fn [expr {$te + [dict get $tm ramp]}]] [expr {$nv * $vdd}]
            set v $nv
        }
        incr k
    }
    return "$name $node 0 PWL([join $pts])"
}
# The input sources of a table: one PWL a cell input.
proc hapsim::input_sources {info table tm vdd} {
    set out {}
    set col 0
    foreach p [dict get $info inputs] {
        lappend out [pwl Vin_[node $p] [node $p] $table $col $tm $vdd]
        incr col
    }
    return [join $out \n]
}

# ---------------------------------------------------------------- decks and runs
proc hapsim::rundir {name} {
    variable build
    set d [file join $build sim $name]
    file mkdir $d
    spiceinit $d
    return $d
}
# spiceinit DIR: DIR/.spiceinit, the kit's (it reads $PDK) and one thread: a
# pool runs many ngspice side by side.
proc hapsim::spiceinit {dir} {
    variable kit
    file copy -force [file join $kit libs.tech ngspice .spiceinit] [file join $dir .spiceinit]
    set f [open [file join $dir .spiceinit] a]; puts $f "set num_threads=1"; close $f
}

# Common deck head: models for the corner, temperature, supplies, DUT, load;
# OPTIONS the .option line (default spec sim options).
proc hapsim::deck_head {title corner netlist info {load ""} {options ""}} {
    variable kit
    set c [corner $corner]
    if {$load eq ""} { set load [spec sim load] }
    if {$options eq ""} { set options [spec sim options] }
    set lib [file join $kit libs.tech ngspice models cornerMOSlv.lib]
    return [join [list "* $title" \
        ".lib $lib [dict get $c mos]" \
        ".include $netlist" \
        ".temp [dict get $c temp]" \
        ".option $options" \
        [dut_card $info] \
        "Vdd vdd 0 [dict get $c vdd]" \
        "Cload [node [dict get $info output]] 0 [expr {$load * 1e3}]f"] \n]
}

# run_ngspice DIR DECK_TEXT: writes DIR/bench.sp, runs ngspice in batch mode
# there, returns the log text; raises with the log's tail on an error.
proc hapsim::run_ngspice {dir deck {tag bench}} {
    variable runtimes; variable fail_re
    set sp [file join $dir $tag.sp]
    set f [open $sp w]; puts $f $deck; close $f
    set cwd [pwd]; cd $dir
    set t0 [clock milliseconds]
    set rc [catch {exec ngspice -b $tag.sp -o $tag.log 2>@1} out]
    set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
    cd $cwd
    lappend runtimes [list $dir/$tag $dt]
    set log ""
    if {[file exists [file join $dir $tag.log]]} {
        set f [open [file join $dir $tag.log]]; set log [read $f]; close $f
    }
    if {$rc || [regexp -line $fail_re $log]} {
        error "ngspice failed in $dir ($tag):\n[string range $log end-2500 end]\n$out"
    }
    set f [open [file join $dir $tag.runtime] w]; puts $f $dt; close $f
    return $log
}

# pool RUNS JOBS ?-fail WHAT? ?-progress CMD?: RUNS a list of {dir tag deck};
# writes DIR/TAG.sp and runs `ngspice -b TAG.sp -o TAG.log` in DIR, at most
# JOBS at a time (one thread each when DIR's .spiceinit is spiceinit's);
# records each runtime (DIR/TAG.runtime, hapsim::runtimes); returns dict
# DIR/TAG -> log text.  After every run has ended, raises naming each failed
# one.  WHAT (default {exit log}) is what fails a run: exit, a non-zero exit
# status; log, a log line matching fail_re (as run_ngspice); warning, any
# line with "warning" or "error" in it (a clean run only); {} nothing, for a
# caller that reads a failed run's measures as its result.  CMD gets the
# count of runs ended and the total appended after each run.
proc hapsim::pool {runs jobs args} {
    variable fail_re
    variable pool_active 0
    set o [dict merge {-fail {exit log} -progress ""} $args]
    set jobs [expr {max(1, $jobs)}]
    set pending $runs
    set ended 0
    while {[llength $pending] || $pool_active} {
        while {$pool_active < $jobs && [llength $pending]} {
            set pending [lassign $pending run]
            lassign $run dir tag deck
            set f [open [file join $dir $tag.sp] w]; puts $f $deck; close $f
            set cwd [pwd]; cd $dir
            set ch [open [list |ngspice -b $tag.sp -o $tag.log 2>@1] r]
            cd $cwd
            fconfigure $ch -blocking 0
            fileevent $ch readable [list hapsim::pool_ended $ch $dir $tag [clock milliseconds]]
            incr pool_active
        }
        set before $pool_active
        vwait hapsim::pool_active
        if {[dict get $o -progress] ne ""} {
            for {set k $pool_active} {$k < $before} {incr k} {
                {*}[dict get $o -progress] [incr ended] [llength $runs]
            }
        }
    }
    set logs {}; set bad {}
    foreach run $runs {
        lassign $run dir tag
        set lf [file join $dir $tag.log]
        set log ""
        if {[file exists $lf]} { set f [open $lf]; set log [read $f]; close $f }
        set fail [dict get $o -fail]
        set why ""
        if {"exit" in $fail && [file exists [file join $dir $tag.failed]]} {
            set why "non-zero exit"
        } elseif {"log" in $fail && [regexp -line $fail_re $log line]} {
            set why $line
        } elseif {"warning" in $fail && [regexp -line -nocase {^.*(?:warning|error).*$} $log line]} {
            set why $line
        }
        if {$why ne ""} {
            lappend bad "ngspice failed in $dir ($tag): [string trim $why]\n[string range $log end-1500 end]"
        }
        dict set logs $dir/$tag $log
    }
    if {[llength $bad]} { error [join $bad \n] }
    return $logs
}
# A pool run's pipe is readable: at its end, the exit status (DIR/TAG.failed
# holds a non-zero one) and the runtime.
proc hapsim::pool_ended {ch dir tag t0} {
    variable pool_active; variable runtimes
    read $ch
    if {![eof $ch]} return
    fconfigure $ch -blocking 1
    file delete [file join $dir $tag.failed]
    if {[catch {close $ch} err]} {
        set f [open [file join $dir $tag.failed] w]; puts $f $err; close $f
    }
    set dt [expr {([clock milliseconds] - $t0)/1000.0}]
    set f [open [file join $dir $tag.runtime] w]; puts $f $dt; close $f
    lappend runtimes [list $dir/$tag $dt]
    incr pool_active -1
}

# Warnings worth a look in a log that still ran to the end (a singular
# matrix during the operating point means a node with no DC path).
proc hapsim::log_warnings {log} {
    return [regexp -all -inline -line {^.*(?:[Ww]arning|singular).*$} $log]
}

# meas_values LOG NAMES: the values ngspice printed for the .meas NAMES.
proc hapsim::meas_values {log names} {
    set res {}
    foreach l [split $log \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)} $l -> n v]} {
            dict set res [string tolower $n] $v
        }
    }
    foreach n $names {
        if {![dict exists $res [string tolower $n]]} { error "measurement $n missing (failed?)" }
    }
    return $res
}

# jobs ?REQUESTED? ?ALONE?: how many ngspice runs at a time: REQUESTED, else
# make's -j (MAKEFLAGS), else ALONE (default: the cores the load average
# leaves free); never more than nproc.  A count given, or make's, is not cut
# by the load average: that counts the caller's own last jobs (under make
# test -j2 on two cores it left one ngspice at a time).
proc hapsim::jobs {{req ""} {alone ""}} {
    set n 1
    catch { set n [exec nproc] }
    set j $req
    if {$j eq "" && [info exists ::env(MAKEFLAGS)] && [regexp {(?:^|\s)-j\s*(\d+)} $::env(MAKEFLAGS) -> mj]} {
        set j $mj
    }
    if {$j eq ""} { set j $alone }
    if {$j eq ""} {
        set load 0.0
        catch { set f [open /proc/loadavg]; set load [lindex [read $f] 0]; close $f }
        set j [expr {max(1, $n - int($load))}]
    }
    if {![string is integer -strict $j] || $j < 1} { error "-jobs must be a whole number >= 1, not '$j'" }
    return [expr {min($j, $n)}]
}

# ---------------------------------------------------------------- waveforms
# wave_read FILE: an ngspice wrdata file (wr_singlescale, wr_vecnames; lines
# starting with # are comments): dict t -> times, NAME -> values (names in
# lower case as ngspice writes them, e.g. v(gc), i(vmz)).
proc hapsim::wave_read {file} {
    set f [open $file]; set text [read $f]; close $f
    set names {}; set cols {}
    foreach l [split $text \n] {
        set l [string trim $l]
        if {$l eq "" || [string index $l 0] eq "#"} continue
        if {![llength $names]} { set names [string tolower $l]; set cols [lrepeat [llength $names] {}]; continue }
        set i 0
        foreach x $l { lset cols $i end+1 $x; incr i }
    }
    set w [dict create]
    foreach n $names c $cols { dict set w [expr {$n eq "time" ? "t" : $n}] $c }
    return $w
}
# first index with time >= X
proc hapsim::idx {t x} {
    set lo 0; set hi [expr {[llength $t] - 1}]
    if {$x <= [lindex $t 0]} { return 0 }
    if {$x > [lindex $t $hi]} { return [llength $t] }
    while {$lo < $hi} {
        set mid [expr {($lo + $hi) / 2}]
        if {[lindex $t $mid] < $x} { set lo [expr {$mid + 1}] } else { set hi $mid }
    }
    return $lo
}
# cross W VEC LEVEL EDGE FROM ?TO?: the first time in [FROM, TO] VEC crosses
# LEVEL going EDGE (rise|fall), linearly interpolated; "" when it does not.
proc hapsim::cross {w vec level edge from {to ""}} {
    set t [dict get $w t]; set v [dict get $w $vec]
    set i [idx $t $from]
    if {$i == 0} { set i 1 }
    set n [llength $t]
    for {} {$i < $n} {incr i} {
        set t1 [lindex $t $i]
        if {$to ne "" && [lindex $t [expr {$i-1}]] > $to} break
        set a [lindex $v [expr {$i-1}]]; set b [lindex $v $i]
        if {($edge eq "rise" && $a < $level && $b >= $level) || ($edge eq "fall" && $a > $level && $b <= $level)} {
            set t0 [lindex $t [expr {$i-1}]]
            set tc [expr {$t0 + ($level - $a) * ($t1 - $t0) / ($b - $a)}]
            if {$tc < $from} continue
            if {$to ne "" && $tc > $to} break
            return $tc
        }
    }
    return ""
}
# extreme W VEC FROM TO max|min: over the samples in [FROM, TO] and the
# interpolated end points.
proc hapsim::extreme {w vec from to kind} {
    set t [dict get $w t]; set v [dict get $w $vec]
    set vals [list [at $w $vec $from] [at $w $vec $to]]
    for {set i [idx $t $from]} {$i < [llength $t] && [lindex $t $i] <= $to} {incr i} { lappend vals [lindex $v $i] }
    return [tcl::mathfunc::$kind {*}$vals]
}
# at W VEC T: the value at time T (linear)
proc hapsim::at {w vec x} {
    set t [dict get $w t]; set v [dict get $w $vec]
    set i [idx $t $x]
    if {$i <= 0} { return [lindex $v 0] }
    if {$i >= [llength $t]} { return [lindex $v end] }
    set t0 [lindex $t $i-1]; set t1 [lindex $t $i]
    if {$t1 == $t0} { return [lindex $v $i] }
    return [expr {[lindex $v $i-1] + ([lindex $v $i] - [lindex $v $i-1]) * ($x - $t0) / ($t1 - $t0)}]
}
# integ W VEC FROM TO: trapezoidal integral over [FROM, TO]
proc hapsim::integ {w vec from to} {
    set t [dict get $w t]; set v [dict get $w $vec]
    set pt $from; set pv [at $w $vec $from]
    set s 0.0
    for {set i [idx $t $from]} {$i < [llength $t] && [lindex $t $i] < $to} {incr i} {
        set x [lindex $t $i]; set y [lindex $v $i]
        set s [expr {$s + 0.5*($y + $pv)*($x - $pt)}]
        set pt $x; set pv $y
    }
    set y [at $w $vec $to]
    return [expr {$s + 0.5*($y + $pv)*($to - $pt)}]
}
# slew W VEC EDGE FROM VDD: 20-80 % time of the first EDGE after FROM
proc hapsim::slew {w vec edge from vdd} {
    set lo [expr {[spec char slew_lo]*$vdd}]; set hi [expr {[spec char slew_hi]*$vdd}]
    if {$edge eq "rise"} {
        set a [cross $w $vec $lo rise $from]
        if {$a eq ""} { return "" }
        set b [cross $w $vec $hi rise $a]
    } else {
        set a [cross $w $vec $hi fall $from]
        if {$a eq ""} { return "" }
        set b [cross $w $vec $lo fall $a]
    }
    return [expr {$b eq "" ? "" : $b - $a}]
}

# ---------------------------------------------------------------- function
# logic_level V VDD: 1 above 90 % of VDD, 0 below 10 %, x between -- a solid
# level, not just past the threshold, so a floating or fighting node shows.
proc hapsim::logic_level {v vdd} {
    return [expr {$v > 0.9 * $vdd ? 1 : ($v < 0.1 * $vdd ? 0 : "x")}]
}

# spice_samples: the output at the table's sample times, as 0/1/x (x: between
# 10 % and 90 % of VDD), plus the voltages.
proc hapsim::spice_samples {dir netlist info corner table slew} {
    set c [corner $corner]; set vdd [dict get $c vdd]
    set tm [timing $slew]
    set n [llength $table]
    set o [node [dict get $info output]]
    # the function bench's own solver settings: it reads settled levels only
    set deck [deck_head "function bench" $corner $netlist $info "" [spec sim func_options]]
    append deck \n[input_sources $info $table $tm $vdd]
    append deck "\n.control\ntran 1p [format %.6fn [stop_time $tm $n]] 0 [format %.6fn [spec sim tmax_func]]\n"
    set names {}
    for {set k 0} {$k < $n} {incr k} {
        append deck "meas tran zs_$k find v($o) at=[format %.6fn [sample_time $tm $k]]\n"
        lappend names zs_$k
    }
    append deck "meas tran zs_init find v($o) at=[format %.6fn [expr {[dict get $tm t0] * 0.9}]]\n"
    append deck ".endc\n.end\n"
    set log [run_ngspice $dir $deck func]
    set ::hapsim::last_warnings [log_warnings $log]
    set m [meas_values $log [concat zs_init $names]]
    set bits {}; set volts {}
    foreach name [concat zs_init $names] {
        set v [dict get $m $name]
        lappend volts $v
        lappend bits [logic_level $v $vdd]
    }
    return [list $bits $volts]
}

# model_text CELL: a Verilog model of CELL made from the catalogue, for as
# long as cells/CELL/CELL.v is not there: a reg updated from `next` when the
# family holds state, an assign when it does not.
proc hapsim::model_text {cell} {
    set p [cell_pins $cell]
    set fam [dict get $p family]
    set o [dict get $p output]; set ins [dict get $p inputs]
    set t "// $cell: [hap::fam $fam doc] (model from the catalogue, sim/common.tcl)\n"
    append t "`timescale 1ns/1ps\nmodule $cell ([join [concat [list $o] $ins] {, }]);\n"
    append t "  output $o;\n  input  [join $ins {, }];\n"
    if {[dict get $p sequential]} {
        append t "  reg    r;\n  always @([join $ins { or }])\n    r = [hap::verilog_expr $fam r];\n"
        append t "  assign $o = r;\n"
    } else {
        append t "  assign $o = [hap::fam $fam next];\n"
    }
    append t "endmodule\n"
    return $t
}
# model_file CELL DIR: the cell's Verilog model, cells/CELL/CELL.v, or one
# from model_text written into DIR while that file is missing.
proc hapsim::model_file {cell dir} {
    set v [dict get [cell_paths $cell] verilog]
    if {[file exists $v]} { return $v }
    file mkdir $dir
    set v [file join $dir ${cell}_model.v]
    set f [open $v w]; puts -nonewline $f [model_text $cell]; close $f
    return $v
}

# verilog_samples: the Verilog model's output at the same times, from the
# same table (testbench written into DIR).  The inputs go low 1 ps in, so the
# model's always blocks are waiting when they do.
proc hapsim::verilog_samples {dir vfile info table slew} {
    set tm [timing $slew]
    set module [dict get $info cell]
    set o [dict get $info output]; set ins [dict get $info inputs]
    set cat "{[join $ins {, }]}"
    set w [llength $ins]
    set ev {}
    set k 0
    foreach row $table {
        set t50 [expr {[edge_time $tm $k] + [dict get $tm ramp] / 2.0}]
        lappend ev [list [expr {round($t50 * 1000)}] 0 "$cat = ${w}'b[join [lrange $row 0 end-1] {}];"]
        incr k
    }
    lappend ev [list 1 0 "$cat = ${w}'b[string repeat 0 $w];"]
    lappend ev [list [expr {round([dict get $tm t0] * 0.9 * 1000)}] 1 "\$display(\"S init %b\", $o);"]
    for {set k 0} {$k < [llength $table]} {incr k} {
        lappend ev [list [expr {round([sample_time $tm $k] * 1000)}] 1 "\$display(\"S $k %b\", $o);"]
    }
    set ev [lsort -integer -index 0 [lsort -integer -index 1 $ev]]
    set tb "`timescale 1ns/1ps\nmodule tb_hapsim;\n  reg [join $ins {, }];\n  wire $o;\n"
    set conn [lmap p [concat [list $o] $ins] {string cat .$p ($p)}]
    append tb "  $module dut ([join $conn {, }]);\n  initial begin\n"
    set now 0
    foreach e $ev {
        lassign $e t - stmt
        append tb "    #[format %.3f [expr {($t - $now) / 1000.0}]] $stmt\n"
        set now $t
    }
    append tb "    \$finish;\n  end\nendmodule\n"
    file mkdir $dir
    set f [open [file join $dir tb_func.v] w]; puts -nonewline $f $tb; close $f
    set cwd [pwd]; cd $dir
    set rc [catch {
        exec iverilog -gspecify -o tb_func.vvp tb_func.v $vfile 2>@1
        exec vvp -n tb_func.vvp 2>@1
    } out]
    cd $cwd
    if {$rc} { error "iverilog/vvp failed: $out" }
    set res [dict create]
    foreach l [split $out \n] {
        if {[regexp {^S (\S+) (\S)} $l -> k z]} { dict set res $k [string tolower $z] }
    }
    set bits [list [dict get $res init]]
    for {set k 0} {$k < [llength $table]} {incr k} { lappend bits [dict get $res $k] }
    return $bits
}

# floating_gates INFO: nodes that reach MOS gates but no drain, source or
# port.  SPICE gives such a node a voltage (gate leakage, gmin) and the cell
# may still pass; silicon would not, so the function check refuses them.
proc hapsim::floating_gates {info} {
    set driven [dict create]
    foreach p [dict get $info ports] { dict set driven [string tolower $p] 1 }
    foreach m [dict get $info mos] {
        foreach i {1 3 4} { dict set driven [string tolower [lindex $m $i]] 1 }
    }
    set out {}
    foreach m [dict get $info mos] {
        set g [string tolower [lindex $m 2]]
        if {![dict exists $driven $g]} { dict lappend out $g [lindex $m 0] }
    }
    return $out
}

# model_check CELL VFILE DIR: the Verilog model's output on the cell's tour
# (Icarus, testbench in DIR), held to the catalogue (hap::expect): a model
# that does not follow it proves nothing.  Returns the samples.
proc hapsim::model_check {cell vfile dir} {
    set table [func_table $cell]
    set want [expected $cell $table]
    set info [cell_pins $cell]
    set vbits [verilog_samples $dir $vfile $info $table [spec sdc input_transition]]
    if {$vbits ne $want} {
        error "Verilog model $vfile does not follow the catalogue ($cell): [dict get $info output]=$vbits, want $want"
    }
    return $vbits
}

# dut_info CELL DIR NETLIST PRE_LAYOUT: the netlist under test prepared in
# DIR/dut.spice (NETLIST kit / kit_pex: the cell's kit neighbour, schematic /
# extracted kit cells).
proc hapsim::dut_info {cell dir netlist pre_layout} {
    set dst [file join $dir dut.spice]
    if {$netlist in {kit kit_pex}} {
        return [kitref_netlist $cell $dst [expr {$netlist eq "kit" ? "schematic" : "pex"}]]
    }
    return [with_cell [prep_netlist $netlist $dst $pre_layout] $cell]
}

# func_check CELL NAME NETLIST CORNER ?PRE_LAYOUT? ?VFILE?: simulate NETLIST
# at CORNER on the cell's tour and compare with the Verilog model (VFILE,
# default model_file) in Icarus, sample by sample, in
# build/sim/CELL/func_NAME_CORNER.  Returns a result dict; raises "floating
# gate ..." when the netlist leaves a gate undriven, "function mismatch ..."
# on any difference.  The model is first held to the catalogue: a model that
# does not follow hap::expect proves nothing.
proc hapsim::func_check {cell name netlist corner {pre_layout ""} {vfile ""}} {
    set dir [rundir $cell/func_${name}_$corner]
    if {$vfile eq ""} { set vfile [model_file $cell $dir] }
    set info [dut_info $cell $dir $netlist $pre_layout]
    set fl [floating_gates $info]
    if {[dict size $fl]} {
        error "floating gate ($cell $name): [join [lmap {n d} $fl {string cat "node $n drives the gates of $d but no drain, source or port reaches it"}] {; }]"
    }
    set slew [spec sdc input_transition]
    set table [func_table $cell]
    set vbits [model_check $cell $vfile $dir]
    lassign [spice_samples $dir [file join $dir dut.spice] $info $corner $table $slew] sbits volts
    set rows {}; set bad {}
    set o [dict get $info output]
    set notes [concat [list "initial: all inputs low"] [lmap r $table {lindex $r end}]]
    foreach s $sbits v $vbits volt $volts note $notes idx [concat init [lsearch -all $table *]] {
        set ok [expr {$s eq $v && $s ne "x"}]
        lappend rows [list $idx $s $v $volt $ok $note]
        if {!$ok} { lappend bad "sample $idx ($note): spice $o=$s ([format %.3f $volt] V) verilog $o=$v" }
    }
    set warn $::hapsim::last_warnings
    set f [open [file join $dir result.txt] w]
    puts $f "# $cell $name $corner netlist=$netlist pre_layout=$pre_layout model=$vfile"
    foreach w $warn { puts $f "# ngspice: $w" }
    foreach r $rows { puts $f $r }
    close $f
    if {[llength $bad]} { error "function mismatch ($cell $name, $corner):\n[join $bad \n]" }
    return [dict create rows $rows dir $dir warnings $warn model $vfile]
}

# ---------------------------------------------------------------- cycle bench
# Nodes whose charge the supply pays for: every DUT node but the rails and
# the inputs (their charge comes from the input drivers).
proc hapsim::switched_nodes {info} {
    set ins [lmap p [dict get $info inputs] {node $p}]
    set out {}
    foreach n [dict get $info nodes] {
        if {[string tolower $n] in $ins} continue
        if {[regexp -nocase {^(vdd|vss|vpwr|vgnd|0|gnd|vsubs|w_.*|.*nwell.*|.*sub.*)$} $n]} continue
        lappend out $n
    }
    return [lsort $out]
}
# Bench name of a DUT node: the output is a bench node, the rest live inside Xdut.
proc hapsim::bench_node {info n} {
    set o [node [dict get $info output]]
    if {[string tolower $n] eq $o} { return $o }
    return xdut.[string tolower $n]
}

# cycle_bench DIR NETLIST INFO CORNER SLEW: the cell's cycle table (full
# return-to-zero cycles, each input completing the output's rise once) at
# SLEW (ns) with the spec load.  Measures per phase the supply charge and the
# static current at the phase end, delay (50 %-50 %, from the input that moved
# the output) and output slew of every output edge, and (when the node list is
# known) each switched node's settled total rise per cycle.
# Result keys: e_K per phase (fJ), leak_w, arcs (a dict per output edge: phase
# pin in out when delay slew energy; ns, fJ), arc_PIN_EDGE (the first arc of
# that input and output edge), cycles ({first last} phases), e_cycle_I and
# swing_I per cycle, e_rise / e_fall (mean per output edge), e_cycle (mean per
# cycle), delay_max, slew_max.
proc hapsim::cycle_bench {dir netlist info corner slew} {
    set c [corner $corner]; set vdd [dict get $c vdd]
    set tm [timing $slew]; set P [dict get $tm phase]
    set cell [dict get $info cell]
    set o [node [dict get $info output]]
    set table [cycle_table $cell]; set n [llength $table]
    set events [table_events $cell $table]
    set lo [spec char slew_lo]; set hi [spec char slew_hi]; set th [spec char delay_th]
    set deck [deck_head "cycle bench" $corner $netlist $info]
    append deck \n[input_sources $info $table $tm $vdd]
    append deck "\n.control\ntran 1p [format %.6fn [stop_time $tm $n]] 0 [format %.6fn [spec sim tmax_energy]]\n"
    set ns {}
    set t0 [edge_time $tm 0]
    lappend ns il_init
    append deck "meas tran il_init avg i(vdd) from=[format %.6fn [expr {$t0 - 0.25*$P}]] to=[format %.6fn $t0]\n"
    foreach ev $events {
        set k [dict get $ev k]
        set ta [format %.6fn [edge_time $tm $k]]
        set tb [format %.6fn [edge_time $tm [expr {$k+1}]]]
        set ts [format %.6fn [expr {[edge_time $tm [expr {$k+1}]] - 0.25*$P}]]
        append deck "meas tran q_$k integ i(vdd) from=$ta to=$tb\n"
        append deck "meas tran il_$k avg i(vdd) from=$ts to=$tb\n"
        lappend ns q_$k il_$k
        set edge [dict get $ev out]
        if {$edge ne "none"} {
            # the output switches: the input that moved caused it
            set pin [node [dict get $ev pin]]
            append deck "meas tran tin_$k when v($pin)=[expr {$th*$vdd}] [dict get $ev in]=1 from=$ta to=$tb\n"
            append deck "meas tran tz_$k when v($o)=[expr {$th*$vdd}] $edge=1 from=$ta to=$tb\n"
            append deck "meas tran tlo_$k when v($o)=[expr {$lo*$vdd}] $edge=1 from=$ta to=$tb\n"
            append deck "meas tran thi_$k when v($o)=[expr {$hi*$vdd}] $edge=1 from=$ta to=$tb\n"
            lappend ns tin_$k tz_$k tlo_$k thi_$k
        }
    }
    # settled node voltages at every phase end (and before the first edge):
    # the charge a cycle costs is set by these, not by transient overshoots
    set nodes [switched_nodes $info]
    for {set k -1} {$k < $n} {incr k} {
        set te [format %.6fn [expr {[edge_time $tm [expr {$k+1}]] - 0.01*$P}]]
        set i 0
        foreach nd $nodes {
            append deck "meas tran vend_[expr {$k+1}]_$i find v([bench_node $info $nd]) at=$te\n"
            lappend ns vend_[expr {$k+1}]_$i
            incr i
        }
    }
    append deck ".endc\n.end\n"
    set log [run_ngspice $dir $deck cycle]
    set m [meas_values $log $ns]

    # energies (fJ): supply energy minus the static (leakage) part over the
    # same window, the static current taken as the mean of the phase's two ends
    set res [dict create cell $cell corner $corner vdd $vdd slew $slew load [spec sim load] phase $P]
    set ilp [dict get $m il_init]
    set leak {}
    for {set k 0} {$k < $n} {incr k} {
        set il [dict get $m il_$k]
        set q [dict get $m q_$k]
        set e [expr {-$vdd * ($q - 0.5*($ilp + $il) * $P*1e-9) * 1e15}]
        dict set res e_$k $e
        lappend leak [expr {-$il * $vdd}]
        set ilp $il
    }
    dict set res leak_w $leak
    set arcs {}
    foreach ev $events {
        set k [dict get $ev k]
        if {[dict get $ev out] eq "none"} continue
        set a [dict create phase $k pin [dict get $ev pin] in [dict get $ev in] out [dict get $ev out] \
            when [dict get $ev when] \
            delay [expr {([dict get $m tz_$k] - [dict get $m tin_$k])*1e9}] \
            slew [expr {abs([dict get $m thi_$k] - [dict get $m tlo_$k])*1e9}] \
            energy [dict get $res e_$k]]
        lappend arcs $a
        set key arc_[dict get $ev pin]_[dict get $ev out]
        if {![dict exists $res $key]} { dict set res $key $a }
    }
    dict set res arcs $arcs
    set cycles [table_cycles $table]
    dict set res cycles $cycles
    set i 0
    foreach cyc $cycles {
        lassign $cyc first last
        set s 0.0
        for {set k $first} {$k <= $last} {incr k} { set s [expr {$s + [dict get $res e_$k]}] }
        dict set res e_cycle_$i $s
        set sw {}
        set j 0
        foreach nd $nodes {
            # total rise over the cycle: a node raised twice is paid for twice
            set up 0.0
            for {set k $first} {$k <= $last} {incr k} {
                set dv [expr {[dict get $m vend_[expr {$k+1}]_$j] - [dict get $m vend_${k}_$j]}]
                if {$dv > 0} { set up [expr {$up + $dv}] }
            }
            dict set sw $nd $up
            incr j
        }
        dict set res swing_$i $sw
        incr i
    }
    foreach edge {rise fall} {
        set es [lmap a $arcs {expr {[dict get $a out] eq $edge ? [dict get $a energy] : [continue]}}]
        dict set res e_$edge [expr {[llength $es] ? [tcl::mathop::+ {*}$es] / [llength $es] : 0.0}]
    }
    dict set res e_cycle [expr {[tcl::mathop::+ {*}[lmap i [lsearch -all $cycles *] {dict get $res e_cycle_$i}]] \
                                    / [llength $cycles]}]
    dict set res delay_max [arc_max $arcs delay]
    dict set res slew_max [arc_max $arcs slew]
    return $res
}
# arc_max ARCS KEY: the greatest KEY (delay, slew) over the arcs; raises on none
proc hapsim::arc_max {arcs key} {
    if {![llength $arcs]} { error "no arc to take the greatest $key of" }
    return [tcl::mathfunc::max {*}[lmap a $arcs {dict get $a $key}]]
}

# node_caps: each switched node's capacitance (F), two parts:
#  extracted capacitors (C cards, each counted at both its ends) and device
#  capacitances from the model at the operating point -- gate: cgg (intrinsic)
#  + cgsol + cgdol (overlaps); drain: cdd + cgdol + cjd; source: css + cgsol + cjs
#  -- averaged over the two settled states (all inputs low, all inputs high).
# Returns dict node -> {wire W dev D}.
proc hapsim::node_caps {dir netlist info corner} {
    set c [corner $corner]; set vdd [dict get $c vdd]
    set deck [deck_head "device capacitances at the operating point" $corner $netlist $info]
    set ins [lmap p [dict get $info inputs] {node $p}]
    foreach p $ins { append deck "\nVin_$p $p 0 dc 0" }
    append deck "\n.control\n"
    set pars {cgg cgsol cgdol cdd css cjd cjs}
    set ns {}
    foreach st {0 1} {
        foreach p $ins { append deck "alter Vin_$p dc=[expr {$st*$vdd}]\n" }
        append deck "op\n"
        set i 0
        foreach m [dict get $info mos] {
            set model [string tolower [lindex $m 5]]
            set dev "@n.xdut.[string tolower [lindex $m 0]].n$model"
            foreach p $pars {
                append deck "let s${st}_${i}_$p = $dev\[$p\]\necho PAR s${st}_${i}_$p \$&s${st}_${i}_$p\n"
            }
            incr i
        }
    }
    append deck ".endc\n.end\n"
    set log [run_ngspice $dir $deck opcaps]
    set v [dict create]
    foreach l [split $log \n] {
        if {[regexp {^PAR (\S+) (\S+)} $l -> k x]} { dict set v $k $x }
    }
    set nodes [switched_nodes $info]
    set caps [dict create]
    foreach nd $nodes { dict set caps $nd [dict create wire 0.0 dev 0.0] }
    foreach cc [dict get $info caps] {
        lassign $cc n1 n2 val
        foreach nd [list [string tolower $n1] [string tolower $n2]] {
            if {[dict exists $caps $nd]} { dict set caps $nd wire [expr {[dict get $caps $nd wire] + $val}] }
        }
    }
    set i 0
    foreach m [dict get $info mos] {
        lassign $m inst d g s b
        foreach st {0 1} {
            foreach p $pars {
                if {![dict exists $v s${st}_${i}_$p]} { error "no $p for $inst in $dir/opcaps.log" }
                set $p [dict get $v s${st}_${i}_$p]
            }
            set add [dict create [string tolower $g] [expr {$cgg + $cgsol + $cgdol}] \
                         [string tolower $d] [expr {$cdd + $cgdol + $cjd}] \
                         [string tolower $s] [expr {$css + $cgsol + $cjs}]]
            dict for {nd cv} $add {
                if {[dict exists $caps $nd]} {
                    dict set caps $nd dev [expr {[dict get $caps $nd dev] + 0.5*$cv}]
                }
            }
        }
        incr i
    }
    return $caps
}

# cv2_energy: the cross-check, per full cycle: the supply delivers C*VDD*dV
# to every node it raises by dV, summed over the cycle's settled rises
# (C*V^2 for a node that swings the rails once) and nothing when the
# node falls -- half of that is stored (1/2 C V^2) and burnt on the fall.  The
# load on the output OUT (its bench node) counts too.  Returns {total_fJ
# per-node-dict}.
proc hapsim::cv2_energy {caps swing vdd load_pf {out z}} {
    set tot 0.0; set per {}
    dict for {nd cd} $caps {
        set c [expr {[dict get $cd wire] + [dict get $cd dev]}]
        if {$nd eq $out} { set c [expr {$c + $load_pf*1e-12}] }
        set e [expr {$c * $vdd * [dict get $swing $nd] * 1e15}]
        dict set per $nd [list [expr {$c*1e15}] [dict get $swing $nd] $e]
        set tot [expr {$tot + $e}]
    }
    return [list $tot $per]
}

# tol_gate MEASURED REFERENCE REL ABS: passes when |m - r| <= max(REL*|r|, ABS),
# raises otherwise.  ABS keeps tiny references from failing on noise.
proc hapsim::tol_gate {m r rel abs {what value}} {
    set d [expr {abs($m - $r)}]
    set lim [expr {max($rel*abs($r), $abs)}]
    if {$d > $lim} {
        error "$what: $m vs reference $r differs by $d, limit $lim (rel $rel, abs $abs)"
    }
    return 1
}

# static_gate LEAK_W ?LIMIT?: the static power at each phase end of a cycle
# bench (W) is leakage-sized: |w| <= LIMIT (1 uW) at every phase, and the
# cycle's mean is positive (the supply delivers power; a sign error in the
# current's convention shows here).  One phase may read slightly negative: a
# node left floating between two off devices of a series stack (an arrival
# detector's NOR4 p stack with its middle inputs high) was kicked past the
# rail by its gates and leaks back into the supply for nanoseconds.
proc hapsim::static_gate {leak_w {limit 1e-6}} {
    foreach w $leak_w {
        if {abs($w) > $limit} { error "static $w W: more than $limit W" }
    }
    set mean [expr {[tcl::mathop::+ {*}$leak_w] / double([llength $leak_w])}]
    if {$mean <= 0} { error "static power over the cycle $mean W: not positive" }
    return 1
}

# Write/read a result dict under build/sim (summary.tcl reads these).
proc hapsim::save_result {file d} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts $f $d; close $f
}
proc hapsim::load_result {file} {
    set f [open $file]; set d [read $f]; close $f
    return $d
}

# energy_run CELL TAG NETLIST CORNER ?PRE_LAYOUT? ?SLEW?: cycle bench (and,
# for a flat netlist, the C*V^2 cross-check) in build/sim/CELL/energy_TAG_CORNER;
# saves result.tcl there.  NETLIST "kit" / "kit_pex" is the cell's kit
# neighbour (schematic / extracted kit cells).  SLEW defaults to the spec's
# smallest.
proc hapsim::energy_run {cell tag netlist corner {pre_layout ""} {slew ""}} {
    if {$slew eq ""} { set slew [lindex [spec char slews] 0] }
    set dir [rundir $cell/energy_${tag}_$corner]
    set t0 [clock milliseconds]
    set info [dut_info $cell $dir $netlist $pre_layout]
    set res [cycle_bench $dir [file join $dir dut.spice] $info $corner $slew]
    dict set res tag $tag; dict set res netlist $netlist; dict set res pre_layout $pre_layout
    if {[llength [dict get $info mos]]} {
        set caps [node_caps $dir [file join $dir dut.spice] $info $corner]
        dict set res caps $caps
        set i 0
        foreach cyc [dict get $res cycles] {
            lassign [cv2_energy $caps [dict get $res swing_$i] [dict get $res vdd] [dict get $res load] \
                         [node [dict get $info output]]] tot per
            dict set res cv2_$i $tot
            dict set res cv2_nodes_$i $per
            incr i
        }
    }
    dict set res runtime_s [expr {([clock milliseconds] - $t0)/1000.0}]
    save_result [file join $dir result.tcl] $res
    return $res
}

# The C*V^2 gate on a result: each cycle's supply energy against its sum.
proc hapsim::cv2_gate {res} {
    for {set i 0} {$i < [llength [dict get $res cycles]]} {incr i} {
        tol_gate [dict get $res e_cycle_$i] [dict get $res cv2_$i] \
            [spec sim cv2_rel_tol] [spec sim cv2_abs_fj] "cycle $i supply energy vs sum C*V^2 (fJ)"
    }
    return 1
}

# ---------------------------------------------------------------- extraction
# magic_extract GDS CELL OUTDIR ?RCFILE?: Magic reads GDS, extracts CELL with
# parasitic capacitances (no threshold) into OUTDIR/CELL.pex.spice.  Default
# rcfile: the repo's hapcel.magicrc (kit tech + hap package), whose
# hap::extract_pex makes the views' extraction; the same commands are used
# here so a damaged or kit GDS is extracted exactly like the cell.
proc hapsim::magic_extract {gds cell outdir {rcfile ""}} {
    variable root
    if {$rcfile eq ""} { set rcfile [file join $root hapcel.magicrc] }
    file mkdir $outdir
    set out [file join $outdir $cell.pex.spice]
    file delete -force $out
    set script [join [list \
        "gds read [file normalize $gds]" \
        "load $cell" \
        "select top cell" \
        "if {\[llength \[info commands hap::extract_pex\]\]} {" \
        "    hap::extract_pex $cell" \
        "} else {" \
        "    extract all" \
        "    ext2spice cthresh 0" \
        "    ext2spice format ngspice" \
        "    ext2spice subcircuit top on" \
        "    ext2spice -o $cell.pex.spice" \
        "}" \
        "quit -noprompt"] \n]
    set f [open [file join $outdir extract.tcl] w]; puts $f $script; close $f
    set cwd [pwd]; cd $outdir
    set rc [catch {exec magic -dnull -noconsole -rcfile $rcfile < extract.tcl > extract.log 2>@1} msg]
    cd $cwd
    if {$rc || ![file exists $out]} {
        error "magic extraction of $cell from $gds failed: $msg (see $outdir/extract.log)"
    }
    return $out
}

# bench_netlist CELL OPTS: the netlist a bench script runs for CELL: -netlist
# when given (kit, kit_pex or a file), else the extraction or the CDL
# written from the circuit.
# Returns {kind netlist name}; kind "none" when the cell has neither.
proc hapsim::bench_netlist {cell opts} {
    lassign [dut_netlist $cell] kind netlist
    if {[dict get $opts -netlist] ne ""} {
        set netlist [dict get $opts -netlist]
        set kind [expr {$netlist in {kit kit_pex} ? $netlist : "netlist"}]
    }
    set name [expr {[dict get $opts -name] ne "" ? [dict get $opts -name] : $kind}]
    return [list $kind $netlist $name]
}

# bench_cells TOOL OPTS: the cells a bench script runs: -cell, or every cell
# of the catalogue (then -netlist makes no sense).  A cell without a netlist
# is the bench's failure to report, never a skip.
proc hapsim::bench_cells {tool opts} {
    set cells [dict get $opts -cell]
    if {$cells eq ""} {
        if {[dict get $opts -netlist] ne ""} { error "$tool: -netlist needs -cell" }
        return [hap::cell_list]
    }
    hap::cell_info $cells
    return $cells
}
