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
}
source [file join $hapsim::root spec.tcl]
# The kit's .spiceinit reads $PDK; the machine default is another kit.
set ::env(PDK) ihp-sg13g2
set ::env(PDK_ROOT) $hapsim::pdk_root

proc hapsim::spec {args} { return [dict get $::hapspec {*}$args] }

# corner NAME: dict vdd temp mos (from spec.tcl).
proc hapsim::corner {name} { return [spec corners $name] }

# Default paths of the cell's views.
proc hapsim::cell_paths {{cell hap_c2_1}} {
    variable root; variable build
    set v [file join $build views $cell]
    return [dict create pex [file join $v $cell.pex.spice] \
                cdl [file join $root cells $cell $cell.cdl] \
                lef [file join $v $cell.lef] gds [file join $v $cell.gds] \
                verilog [file join $root cells $cell $cell.v]]
}

# Which netlist the function/energy benches use now: the extraction once it
# exists, the hand CDL until then.
proc hapsim::dut_netlist {{cell hap_c2_1}} {
    set p [cell_paths $cell]
    if {[file exists [dict get $p pex]]} { return [list pex [dict get $p pex]] }
    return [list cdl [dict get $p cdl]]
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
# already on the card is replaced); repeated element names get a suffix.
# Returns dict subckt ports nodes mos caps renamed.
proc hapsim::prep_netlist {src dst {pre_layout ""}} {
    set f [open $src]; set text [read $f]; close $f
    set out {}; set subckt ""; set ports {}; set mos {}; set caps {}
    set seen [dict create]; set dups 0
    foreach l [spice_lines $text] {
        set t [string trim $l]
        if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} $t -> name rest] && $subckt eq ""} {
            set subckt $name
            foreach w $rest { if {![string match *=* $w]} { lappend ports $w } }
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

# SPICE number with scale suffix -> float.
proc hapsim::spice_number {s} {
    set s [string tolower $s]
    if {![regexp {^([-+0-9.e]+?)(meg|mil|[fpnumkgt])?[a-z]*$} $s -> num sfx]} { error "bad number $s" }
    set mult [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9 t 1e12 mil 25.4e-6} $sfx]
    return [expr {double($num) * $mult}]
}

# The instance line for the DUT: its ports are mapped by name, so the
# extraction's port order does not matter.  Substrate/well ports Magic may add
# go to the rails.
proc hapsim::dut_card {info} {
    set conn {}
    foreach p [dict get $info ports] {
        switch -regexp -- [string tolower $p] {
            {^z$} { lappend conn z }  {^a$} { lappend conn a }  {^b$} { lappend conn b }
            {^vdd$} - {^vpwr$} - {^w_} - {nwell} { lappend conn vdd }
            {^vss$} - {^vgnd$} - {^vsubs$} - {sub} - {^0$} { lappend conn 0 }
            default { error "DUT port $p: no bench node for it" }
        }
    }
    return "Xdut [join $conn] [dict get $info subckt]"
}

# Kit-gate reference C-element, Z = maj(A,B,Z) as a NOR-style SR latch of two
# a21oi: set = A.B, reset = !A.!B (the two inverters make !A, !B):
#   zb = !(A.B + Z)      Z = !(!A.!B + zb)
# A.B and !A.!B are never both true, so the latch never races.
# MODE schematic: the kit's schematic netlists (pre-layout), included where
# they lie.  MODE pex: the kit cells' GDS extracted by Magic like hap cells,
# with the spec's extracted pre_layout (the wires between the four gates are
# still ideal).
proc hapsim::kitref_netlist {dst {mode schematic}} {
    variable kit; variable build
    set cells {sg13g2_inv_1 sg13g2_a21oi_1}
    set incs {}
    set ports {}
    if {$mode eq "schematic"} {
        set lib [file join $kit libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
        set f [open $lib]; set t [read $f]; close $f
        foreach c $cells {
            regexp -nocase "\n\.subckt $c (\[^\n\]*)" $t -> p
            dict set ports $c $p
        }
        lappend incs $lib
    } else {
        set gds [file join $kit libs.ref sg13g2_stdcell gds sg13g2_stdcell.gds]
        foreach c $cells {
            set d [file join $build sim kitcells]
            set pex [file join $d ext_$c $c.pex.spice]
            if {![file exists $pex] || [file mtime $pex] < [file mtime $gds]} {
                set pex [magic_extract $gds $c [file join $d ext_$c]]
            }
            set info [prep_netlist $pex [file join $d $c.spice] [spec extracted pre_layout]]
            dict set ports $c [dict get $info ports]
            lappend incs [file join $d $c.spice]
        }
    }
    set inst {
        Xinva sg13g2_inv_1   {Y ab A A}
        Xinvb sg13g2_inv_1   {Y bb A B}
        Xset  sg13g2_a21oi_1 {Y zb A1 A A2 B B1 Z}
        Xrst  sg13g2_a21oi_1 {Y Z A1 ab A2 bb B1 zb}
    }
    file mkdir [file dirname $dst]
    set f [open $dst w]
    puts $f "* kit-gate C-element: 2x sg13g2_a21oi_1 + 2x sg13g2_inv_1 ($mode netlists)"
    foreach i $incs { puts $f ".include $i" }
    puts $f ".subckt kit_c2 Z A B VDD VSS"
    foreach {name cell conn} $inst {
        set conn [dict merge {VDD VDD VSS VSS} $conn]
        set nodes [lmap p [dict get $ports $cell] {dict get $conn [string toupper $p]}]
        puts $f "$name [join $nodes] $cell"
    }
    puts $f ".ends"
    close $f
    return [dict create subckt kit_c2 ports {Z A B VDD VSS} nodes {} mos {} caps {}]
}

# ---------------------------------------------------------------- stimulus
# ONE table per bench; row k is applied at t0 + k*phase, from A=B=0.
# Function table: every input event of the C-element.
proc hapsim::func_table {} {
    return {
        {1 0 "A rises alone, Z=0 holds"}
        {0 0 "A falls alone, Z=0 holds"}
        {0 1 "B rises alone, Z=0 holds"}
        {0 0 "B falls alone, Z=0 holds"}
        {1 0 "A rises alone"}
        {1 1 "B completes: Z rises"}
        {0 1 "A falls alone, Z=1 holds"}
        {1 1 "A rises back, Z=1"}
        {1 0 "B falls alone, Z=1 holds"}
        {1 1 "B rises back, Z=1"}
        {0 1 "A falls alone"}
        {0 0 "B completes: Z falls"}
        {0 1 "B rises alone"}
        {1 1 "A completes: Z rises"}
        {1 0 "B falls alone"}
        {0 0 "A completes: Z falls"}
        {1 1 "both rise together: Z rises"}
        {1 1 "both steady at 1: Z=1 holds"}
        {0 0 "both fall together: Z falls"}
        {0 0 "both steady at 0: Z=0 holds"}
        {1 0 "A rises alone"}
        {0 1 "A falls while B rises: Z=0 holds"}
        {1 1 "A completes: Z rises"}
        {1 0 "B falls alone"}
        {0 1 "A falls while B rises: Z=1 holds"}
        {0 0 "B completes: Z falls"}
    }
}

# Cycle table: two full return-to-zero cycles, the first completed by A,
# the second by B.  Delays and energies are read from it.
proc hapsim::cycle_table {} {
    return {
        {0 1 "B rises alone"}
        {1 1 "A completes: Z rises"}
        {1 0 "B falls alone"}
        {0 0 "A completes: Z falls"}
        {1 0 "A rises alone"}
        {1 1 "B completes: Z rises"}
        {0 1 "A falls alone"}
        {0 0 "B completes: Z falls"}
    }
}

# Timing of a table: edge k starts at t0 + k*phase, ramps over slew/(hi-lo)
# (the Liberty's 20-80 % slew), crosses 50 % half way; Z is sampled at 90 %.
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

# PWL source text for column COL (0 = A, 1 = B) of TABLE.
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

# ---------------------------------------------------------------- decks and runs
proc hapsim::rundir {name} {
    variable build; variable kit
    set d [file join $build sim $name]
    file mkdir $d
    set f [open [file join $kit libs.tech ngspice .spiceinit]]; set init [read $f]; close $f
    set f [open [file join $d .spiceinit] w]
    puts $f $init
    puts $f "set num_threads=1"
    close $f
    return $d
}

# Common deck head: models for the corner, temperature, supplies, DUT, load.
proc hapsim::deck_head {title corner netlist info {load ""}} {
    variable kit
    set c [corner $corner]
    if {$load eq ""} { set load [spec sim load] }
    set lib [file join $kit libs.tech ngspice models cornerMOSlv.lib]
    return [join [list "* $title" \
        ".lib $lib [dict get $c mos]" \
        ".include $netlist" \
        ".temp [dict get $c temp]" \
        ".option reltol=1e-4 abstol=1e-14 vntol=1e-7" \
        [dut_card $info] \
        "Vdd vdd 0 [dict get $c vdd]" \
        "Cload z 0 [expr {$load * 1e3}]f"] \n]
}

# run_ngspice DIR DECK_TEXT: writes DIR/bench.sp, runs ngspice in batch mode
# there, returns the log text; raises with the log's tail on an error.
proc hapsim::run_ngspice {dir deck {tag bench}} {
    variable runtimes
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
    if {$rc || [regexp -line {^\s*(Error|.*[Ff]atal|.*[Tt]imestep too small|.*aborted)} $log]} {
        error "ngspice failed in $dir ($tag):\n[string range $log end-2500 end]\n$out"
    }
    set f [open [file join $dir $tag.runtime] w]; puts $f $dt; close $f
    return $log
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

# ---------------------------------------------------------------- function
# logic_level V VDD: 1 above 90 % of VDD, 0 below 10 %, x between -- a solid
# level, not just past the threshold, so a floating or fighting node shows.
proc hapsim::logic_level {v vdd} {
    return [expr {$v > 0.9 * $vdd ? 1 : ($v < 0.1 * $vdd ? 0 : "x")}]
}

# spice_samples: Z at the table's sample times, as 0/1/x (x: between 10 %
# and 90 % of VDD), plus the voltages.
proc hapsim::spice_samples {dir netlist info corner table slew} {
    set c [corner $corner]; set vdd [dict get $c vdd]
    set tm [timing $slew]
    set n [llength $table]
    set deck [deck_head "function bench" $corner $netlist $info]
    append deck \n[pwl Va a $table 0 $tm $vdd] \n[pwl Vb b $table 1 $tm $vdd]
    append deck "\n.control\ntran 1p [format %.6fn [stop_time $tm $n]] 0 2p\n"
    set names {}
    for {set k 0} {$k < $n} {incr k} {
        append deck "meas tran zs_$k find v(z) at=[format %.6fn [sample_time $tm $k]]\n"
        lappend names zs_$k
    }
    append deck "meas tran zs_init find v(z) at=[format %.6fn [expr {[dict get $tm t0] * 0.9}]]\n"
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

# verilog_samples: the Verilog model's Z at the same times, from the same
# table (testbench written into DIR).
proc hapsim::verilog_samples {dir vfile table slew {module hap_c2_1}} {
    set tm [timing $slew]
    set ev {}
    set v {0 0}
    set k 0
    foreach row $table {
        set t50 [expr {[edge_time $tm $k] + [dict get $tm ramp] / 2.0}]
        lappend ev [list [expr {round($t50 * 1000)}] 0 "{A, B} = 2'b[lindex $row 0][lindex $row 1];"]
        incr k
    }
    lappend ev [list [expr {round([dict get $tm t0] * 0.9 * 1000)}] 1 {$display("S init %b", Z);}]
    for {set k 0} {$k < [llength $table]} {incr k} {
        lappend ev [list [expr {round([sample_time $tm $k] * 1000)}] 1 "\$display(\"S $k %b\", Z);"]
    }
    set ev [lsort -integer -index 0 [lsort -integer -index 1 $ev]]
    set tb "`timescale 1ns/1ps\nmodule tb_hapsim;\n  reg A, B;\n  wire Z;\n"
    append tb "  $module dut (.Z(Z), .A(A), .B(B));\n  initial begin\n    A = 0; B = 0;\n"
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

# func_check: simulate NETLIST at CORNER and compare with the Verilog model.
# Returns a result dict; raises "function mismatch ..." on any difference.
# LINT 0 skips the floating-gate check (to show the simulation alone fails).
proc hapsim::func_check {name netlist corner {pre_layout ""} {vfile ""} {lint 1}} {
    variable root
    if {$vfile eq ""} { set vfile [dict get [cell_paths] verilog] }
    set dir [rundir func_${name}_$corner]
    if {$netlist in {kit kit_pex}} {
        set info [kitref_netlist [file join $dir dut.spice] [expr {$netlist eq "kit" ? "schematic" : "pex"}]]
    } else {
        set info [prep_netlist $netlist [file join $dir dut.spice] $pre_layout]
        set fl [floating_gates $info]
        if {$lint && [dict size $fl]} {
            error "floating gate ($name): [join [lmap {n d} $fl {string cat "node $n drives the gates of $d but no drain, source or port reaches it"}] {; }]"
        }
    }
    set slew [spec sdc input_transition]
    set table [func_table]
    lassign [spice_samples $dir [file join $dir dut.spice] $info $corner $table $slew] sbits volts
    set vbits [verilog_samples $dir $vfile $table $slew]
    # the model itself must be a C-element, or agreeing with it proves nothing
    set want [list 0]; set z 0
    foreach r $table {
        if {[lindex $r 0] == [lindex $r 1]} { set z [lindex $r 0] }
        lappend want $z
    }
    if {$vbits ne $want} { error "Verilog model $vfile is not a C-element: Z=$vbits, want $want" }
    set rows {}; set bad {}
    set notes [concat [list "initial A=B=0"] [lmap r $table {lindex $r 2}]]
    foreach s $sbits v $vbits volt $volts note $notes idx [concat init [lsearch -all $table *]] {
        set ok [expr {$s eq $v && $s ne "x"}]
        lappend rows [list $idx $s $v $volt $ok $note]
        if {!$ok} { lappend bad "sample $idx ($note): spice Z=$s ([format %.3f $volt] V) verilog Z=$v" }
    }
    set warn $::hapsim::last_warnings
    set f [open [file join $dir result.txt] w]
    puts $f "# $name $corner netlist=$netlist pre_layout=$pre_layout"
    foreach w $warn { puts $f "# ngspice: $w" }
    foreach r $rows { puts $f $r }
    close $f
    if {[llength $bad]} { error "function mismatch ($name, $corner):\n[join $bad \n]" }
    return [dict create rows $rows dir $dir warnings $warn]
}

# ---------------------------------------------------------------- cycle bench
# Nodes whose charge the supply pays for: every DUT node but the rails and
# the inputs (their charge comes from the input drivers).
proc hapsim::switched_nodes {info} {
    set out {}
    foreach n [dict get $info nodes] {
        if {[regexp -nocase {^(vdd|vss|vpwr|vgnd|0|gnd|a|b|vsubs|w_.*|.*nwell.*|.*sub.*)$} $n]} continue
        lappend out $n
    }
    return [lsort $out]
}
# Bench name of a DUT node: ports are bench nodes, the rest live inside Xdut.
proc hapsim::bench_node {info n} {
    if {[string tolower $n] eq "z"} { return z }
    return xdut.[string tolower $n]
}

# cycle_bench: two return-to-zero cycles (cycle_table) at SLEW (ns) with the
# spec load.  Measures per phase the supply charge and the static current at
# the phase end, delays and output slews of the Z edges, and (when the node
# list is known) each switched node's settled total rise per cycle.
proc hapsim::cycle_bench {dir netlist info corner slew} {
    set c [corner $corner]; set vdd [dict get $c vdd]
    set tm [timing $slew]; set P [dict get $tm phase]
    set table [cycle_table]; set n [llength $table]
    set lo [spec char slew_lo]; set hi [spec char slew_hi]; set th [spec char delay_th]
    set deck [deck_head "cycle bench" $corner $netlist $info]
    append deck \n[pwl Va a $table 0 $tm $vdd] \n[pwl Vb b $table 1 $tm $vdd]
    append deck "\n.control\ntran 1p [format %.6fn [stop_time $tm $n]] 0 1p\n"
    set ns {}
    set t0 [edge_time $tm 0]
    lappend ns il_init
    append deck "meas tran il_init avg i(vdd) from=[format %.6fn [expr {$t0 - 0.25*$P}]] to=[format %.6fn $t0]\n"
    set prev {0 0}
    for {set k 0} {$k < $n} {incr k} {
        set ta [format %.6fn [edge_time $tm $k]]
        set tb [format %.6fn [edge_time $tm [expr {$k+1}]]]
        set ts [format %.6fn [expr {[edge_time $tm [expr {$k+1}]] - 0.25*$P}]]
        append deck "meas tran q_$k integ i(vdd) from=$ta to=$tb\n"
        append deck "meas tran il_$k avg i(vdd) from=$ts to=$tb\n"
        lappend ns q_$k il_$k
        set row [lindex $table $k]
        if {[lindex $row 0] == [lindex $row 1]} {
            # Z switches: the input that arrived last caused it
            set pin [expr {[lindex $row 0] != [lindex $prev 0] ? "a" : "b"}]
            set edge [expr {[lindex $row 0] ? "rise" : "fall"}]
            append deck "meas tran tin_$k when v($pin)=[expr {$th*$vdd}] $edge=1 from=$ta to=$tb\n"
            append deck "meas tran tz_$k when v(z)=[expr {$th*$vdd}] $edge=1 from=$ta to=$tb\n"
            append deck "meas tran tlo_$k when v(z)=[expr {$lo*$vdd}] $edge=1 from=$ta to=$tb\n"
            append deck "meas tran thi_$k when v(z)=[expr {$hi*$vdd}] $edge=1 from=$ta to=$tb\n"
            lappend ns tin_$k tz_$k tlo_$k thi_$k
        }
        set prev $row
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
    set res [dict create corner $corner vdd $vdd slew $slew load [spec sim load] phase $P]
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
    set prev {0 0}
    for {set k 0} {$k < $n} {incr k} {
        set row [lindex $table $k]
        if {[lindex $row 0] == [lindex $row 1]} {
            set pin [expr {[lindex $row 0] != [lindex $prev 0] ? "A" : "B"}]
            set edge [expr {[lindex $row 0] ? "rise" : "fall"}]
            dict set res arc_${pin}_$edge [dict create phase $k \
                delay [expr {([dict get $m tz_$k] - [dict get $m tin_$k])*1e9}] \
                slew [expr {abs([dict get $m thi_$k] - [dict get $m tlo_$k])*1e9}] \
                energy [dict get $res e_$k]]
        }
        set prev $row
    }
    foreach cyc {0 1} {
        set s 0.0
        for {set k [expr {4*$cyc}]} {$k < 4*$cyc+4} {incr k} { set s [expr {$s + [dict get $res e_$k]}] }
        dict set res e_cycle_$cyc $s
        set sw {}
        set i 0
        foreach nd $nodes {
            # total rise over the cycle: a node raised twice is paid for twice
            set up 0.0
            for {set k [expr {4*$cyc}]} {$k < 4*$cyc+4} {incr k} {
                set dv [expr {[dict get $m vend_[expr {$k+1}]_$i] - [dict get $m vend_${k}_$i]}]
                if {$dv > 0} { set up [expr {$up + $dv}] }
            }
            dict set sw $nd $up
            incr i
        }
        dict set res swing_$cyc $sw
    }
    dict set res e_rise [expr {0.5*([dict get $res arc_A_rise energy] + [dict get $res arc_B_rise energy])}]
    dict set res e_fall [expr {0.5*([dict get $res arc_A_fall energy] + [dict get $res arc_B_fall energy])}]
    dict set res e_cycle [expr {0.5*([dict get $res e_cycle_0] + [dict get $res e_cycle_1])}]
    return $res
}

# node_caps: each switched node's capacitance (F), two parts:
#  extracted capacitors (C cards, each counted at both its ends) and device
#  capacitances from the model at the operating point -- gate: cgg (intrinsic)
#  + cgsol + cgdol (overlaps); drain: cdd + cgdol + cjd; source: css + cgsol + cjs
#  -- averaged over the two settled states (A=B=0, A=B=1).
# Returns dict node -> {wire W dev D}.
proc hapsim::node_caps {dir netlist info corner} {
    set c [corner $corner]; set vdd [dict get $c vdd]
    set deck [deck_head "device capacitances at the operating point" $corner $netlist $info]
    append deck "\nVa a 0 dc 0\nVb b 0 dc 0\n.control\n"
    set pars {cgg cgsol cgdol cdd css cjd cjs}
    set ns {}
    foreach st {0 1} {
        append deck "alter Va dc=[expr {$st*$vdd}]\nalter Vb dc=[expr {$st*$vdd}]\nop\n"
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
# load on Z counts too.  Returns {total_fJ per-node-dict}.
proc hapsim::cv2_energy {caps swing vdd load_pf} {
    set tot 0.0; set per {}
    dict for {nd cd} $caps {
        set c [expr {[dict get $cd wire] + [dict get $cd dev]}]
        if {$nd eq "z"} { set c [expr {$c + $load_pf*1e-12}] }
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

# Write/read a result dict under build/sim (summary.tcl reads these).
proc hapsim::save_result {file d} {
    file mkdir [file dirname $file]
    set f [open $file w]; puts $f $d; close $f
}
proc hapsim::load_result {file} {
    set f [open $file]; set d [read $f]; close $f
    return $d
}

# energy_run TAG NETLIST CORNER ?PRE_LAYOUT? ?SLEW?: cycle bench (and, for a
# flat netlist, the C*V^2 cross-check); saves result.tcl in the run folder.
# NETLIST "kit" / "kit_pex" is the kit-gate reference (schematic / extracted cells).  SLEW defaults to the spec's smallest.
proc hapsim::energy_run {tag netlist corner {pre_layout ""} {slew ""}} {
    if {$slew eq ""} { set slew [lindex [spec char slews] 0] }
    set dir [rundir energy_${tag}_$corner]
    set t0 [clock milliseconds]
    if {$netlist in {kit kit_pex}} {
        set info [kitref_netlist [file join $dir dut.spice] [expr {$netlist eq "kit" ? "schematic" : "pex"}]]
    } else {
        set info [prep_netlist $netlist [file join $dir dut.spice] $pre_layout]
    }
    set res [cycle_bench $dir [file join $dir dut.spice] $info $corner $slew]
    dict set res tag $tag; dict set res netlist $netlist; dict set res pre_layout $pre_layout
    if {[llength [dict get $info mos]]} {
        set caps [node_caps $dir [file join $dir dut.spice] $info $corner]
        dict set res caps $caps
        foreach cyc {0 1} {
            lassign [cv2_energy $caps [dict get $res swing_$cyc] [dict get $res vdd] [dict get $res load]] tot per
            dict set res cv2_$cyc $tot
            dict set res cv2_nodes_$cyc $per
        }
    }
    dict set res runtime_s [expr {([clock milliseconds] - $t0)/1000.0}]
    save_result [file join $dir result.tcl] $res
    return $res
}

# The C*V^2 gate on a result: each cycle's supply energy against its sum.
proc hapsim::cv2_gate {res} {
    foreach cyc {0 1} {
        tol_gate [dict get $res e_cycle_$cyc] [dict get $res cv2_$cyc] \
            [spec sim cv2_rel_tol] [spec sim cv2_abs_fj] "cycle $cyc supply energy vs sum C*V^2 (fJ)"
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
