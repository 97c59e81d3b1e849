# Steps 8-10 (Liberty half): hap_c2_1's Liberty files lib/hapcel_{typ,slow}_*.lib
# from ngspice (char/char.tcl), checked against an independent re-simulation
# (bench/bench.tcl), read by OpenSTA and Yosys, regenerated from the current
# extraction to within 1% / 0.5 ps; the Verilog specify delays
# (char/specify.tcl) match the typ Liberty and iverilog compiles the model.
source [file join $::t::root char liberty_compare.tcl]
source [file join $::t::root char specify.tcl]
source [file join $::t::root bench bench.tcl]

namespace eval ::t70 {
    variable cell hap_c2_1
    variable views [file join $::t::build views hap_c2_1]
    variable work [file join $::t::build char tests]
    variable libs {}
    foreach c {typ slow} {
        dict set libs $c [file join $::t::root libs.ref hapcel lib [dict get $::hapspec corners $c lib]]
    }
    variable netlist [file join $views hap_c2_1.pex.spice]
}

# ---- the gates themselves, on synthetic numbers ------------------------------
# bench::within: 5% relative or 2 ps absolute, whichever is larger
foreach {meas ref want} {
    1.0499 1.0 pass  1.0501 1.0 fail  0.9501 1.0 pass  0.9499 1.0 fail
    0.02199 0.02 pass  0.02201 0.02 fail  0.01801 0.02 pass  0.01799 0.02 fail
} {
    set kind [expr {$ref == 1.0 ? "relative 5%" : "absolute 2 ps"}]
    set script [list bench::within synthetic $meas $ref 0.05 0.002]
    if {$want eq "pass"} {
        ::t::check "liberty: bench gate ($kind) passes $meas against $ref" $script
    } else {
        ::t::must_fail "liberty: bench gate ($kind) fails $meas against $ref" $script "synthetic: bench*"
    }
}
# bench::in_range: pin capacitance inside the stated range, widened 5%
foreach {v want} {0.00951 pass 0.00949 fail 0.02099 pass 0.02101 fail} {
    set script [list bench::in_range synthetic $v 0.01 0.02 0.05]
    if {$want eq "pass"} {
        ::t::check "liberty: capacitance range gate passes $v in 0.01..0.02 +-5%" $script
    } else {
        ::t::must_fail "liberty: capacitance range gate fails $v in 0.01..0.02 +-5%" $script "synthetic: bench*"
    }
}
# bench::same_order: rise/fall order must agree where the bench parts them by >10%
foreach {br bf lr lf want} {
    1.0 0.906 0.8 1.0 pass   1.0 0.904 0.8 1.0 fail   1.0 0.904 1.0 0.8 pass
    0.906 1.0 1.0 0.8 pass   0.904 1.0 1.0 0.8 fail   0.904 1.0 0.8 1.0 pass
} {
    set script [list bench::same_order synthetic $br $bf $lr $lf 0.1]
    if {$want eq "pass"} {
        ::t::check "liberty: rise/fall order gate passes bench $br/$bf, Liberty $lr/$lf" $script
    } else {
        ::t::must_fail "liberty: rise/fall order gate fails bench $br/$bf, Liberty $lr/$lf" $script "synthetic: bench*"
    }
}
# lib::near: regeneration within 1%, or 0.5 ps for times
set t70_time "library(x)/cell(c)/pin(Z)/timing(A)/cell_rise(T)/values"
set t70_cap "library(x)/cell(c)/pin(A)/capacitance"
foreach {path a b want kind} [list \
    $t70_time 1.0099 1.0 pass "relative 1%"  $t70_time 1.0101 1.0 fail "relative 1%" \
    $t70_time 0.9901 1.0 pass "relative 1%"  $t70_time 0.9899 1.0 fail "relative 1%" \
    $t70_time 0.02049 0.02 pass "absolute 0.5 ps"  $t70_time 0.02051 0.02 fail "absolute 0.5 ps" \
    $t70_time 0.01951 0.02 pass "absolute 0.5 ps"  $t70_time 0.01949 0.02 fail "absolute 0.5 ps" \
    $t70_cap 0.0040399 0.004 pass "relative 1%, not a time"  $t70_cap 0.0040401 0.004 fail "relative 1%, not a time" \
    $t70_cap 0.0039601 0.004 pass "relative 1%, not a time"  $t70_cap 0.0039599 0.004 fail "relative 1%, not a time" \
    $t70_cap 0.0004 0.0 fail "no 0.5 floor off times"] {
    set script [list lib::near $path $a $b]
    if {$want eq "pass"} {
        ::t::check "liberty: regeneration gate ($kind) passes $a against $b" $script
    } else {
        ::t::must_fail "liberty: regeneration gate ($kind) fails $a against $b" $script "library(x)*"
    }
}
::t::check "liberty: regeneration compare lists a missing figure and a changed word" {
    set ref [dict create a/x 1.0 a/sense positive_unate a/y {{1 2}}]
    set d [lib::compare_flat [dict create a/x 1.0 a/sense negative_unate] $ref]
    expr {[llength $d] == 2 && [string match "a/y: missing" [lindex $d 0]]
          && [string match "a/sense:*" [lindex $d 1]]}
}
# specify::near: the .v's ps-rounded delay against the Liberty's
foreach {v l want} {0.1234 0.1238 pass 0.1234 0.1240 fail 0.1242 0.1238 pass 0.1244 0.1238 fail} {
    set script [list specify::near synthetic $v $l]
    if {$want eq "pass"} {
        ::t::check "liberty: specify gate passes $v against $l (0.5 ps)" $script
    } else {
        ::t::must_fail "liberty: specify gate fails $v against $l (0.5 ps)" $script "synthetic*"
    }
}

# ---- the committed files ---------------------------------------------------
foreach c {typ slow} {
    ::t::check "liberty: $c Liberty is committed, made from the extracted netlist" {
        set f [open [dict get $::t70::libs $c]]; set head [read $f 2000]; close $f
        expr {[regexp {Netlist: hap_c2_1\.pex\.spice sha256 [0-9a-f]{64}} $head]
              && ![string match *pre-layout* $head]}
    }
    ::t::check "liberty: Yosys reads the $c Liberty (read_liberty -lib) and links a netlist on it" {
        file mkdir $::t70::work
        set v [file join $::t70::work top.v]
        set f [open $v w]
        puts $f "module top (input a, input b, output z);\n  hap_c2_1 u0 (.Z(z), .A(a), .B(b));\nendmodule"
        close $f
        set out [::t::run yosys -p "read_liberty -lib [dict get $::t70::libs $c]; read_verilog $v; hierarchy -check -top top"]
        if {[regexp -nocase -line {^.*(warning|error).*$} $out line]} { error $line }
        string match "*Imported 1 cell types*" $out
    }
    ::t::check "liberty: OpenSTA reads the $c Liberty and times a path through hap_c2_1" {
        set s [file join $::t70::work sta_$c.tcl]
        set sdc [dict get $::hapspec sdc]
        set f [open $s w]
        puts $f "read_liberty [dict get $::t70::libs $c]\nread_verilog [file join $::t70::work top.v]\nlink_design top"
        puts $f "create_clock -name [dict get $sdc clock_name] -period [dict get $sdc clock_period]"
        puts $f "set_input_delay [dict get $sdc input_delay] -clock [dict get $sdc clock_name] \[get_ports {a b}\]"
        puts $f "set_output_delay [dict get $sdc output_delay] -clock [dict get $sdc clock_name] \[get_ports z\]"
        puts $f "set_input_transition [dict get $sdc input_transition] \[get_ports {a b}\]"
        puts $f "set_load [dict get $sdc load] \[get_ports z\]"
        puts $f "report_checks -through u0/Z -digits 4"
        close $f
        set out [::t::run sta -no_init -exit $s]
        if {[regexp -nocase -line {^.*(warning|error).*$} $out line]} { error $line }
        expr {[regexp {\n\s+[0-9.]+\s+[0-9.]+ [\^v] u0/Z \(hap_c2_1\)} $out] && [string match "*slack (MET)*" $out]}
    }
}

# ---- step 9: the Verilog model's specify delays ------------------------------
::t::check "liberty: hap_c2_1.v specify delays are the typ Liberty's first index point" {
    specify::check [file join $::t::root cells hap_c2_1 hap_c2_1.v] [dict get $::t70::libs typ]
}
::t::check "liberty: iverilog compiles hap_c2_1.v (with specify paths)" {
    set d [file join $::t70::work iverilog]
    file mkdir $d
    ::t::run iverilog -g2005 -gspecify -Wall -o [file join $d hap_c2_1.vvp] \
        [file join $::t::root cells hap_c2_1 hap_c2_1.v]
    file exists [file join $d hap_c2_1.vvp]
}
::t::check "liberty: iverilog applies the specify delays (A then B rising, Z after B=>Z rise)" {
    set d [file join $::t70::work iverilog]
    set tb [file join $d tb_specify.v]
    set f [open $tb w]
    puts $f {`timescale 1ns/1ps
module tb;
  reg a = 0, b = 0;
  wire z;
  hap_c2_1 u0 (.Z(z), .A(a), .B(b));
  initial begin
    #5 a = 1;
    #5 b = 1;
    #5 $display("Z=%b", z);
  end
  always @(z) $display("T %0.3f %b", $realtime, z);
endmodule}
    close $f
    ::t::run iverilog -g2005 -gspecify -o [file join $d tb.vvp] $tb [file join $::t::root cells hap_c2_1 hap_c2_1.v]
    set out [::t::run vvp -n [file join $d tb.vvp]]
    set want [expr {10.0 + [lindex [dict get [specify::delays [dict get $::t70::libs typ]] B] 0]}]
    if {![regexp {T ([0-9.]+) 1} $out -> t]} { error "Z never rose:\n$out" }
    expr {abs($t - $want) <= 0.0015 && [string match "*Z=1*" $out]}
}

# ---- the independent bench on the committed Libertys -------------------------
set t70_bench {}
foreach c {typ slow} {
    ::t::check "liberty: bench re-simulates hap_c2_1 at $c (mid and heavy points, 6 leakage states)" {
        dict set t70_bench $c [bench::measure $c $::t70::netlist [file join $::t70::work bench]]
        expr 1
    }
    ::t::check "liberty: $c Liberty agrees with the bench (delay, transition 5%/2 ps; sense, power, caps, leakage, units, axes)" {
        bench::check [dict get $::t70::libs $c] $c [dict get $t70_bench $c] [file join $::t70::work bench]
    }
}

# ---- damage: copies of the Liberty with one kind of figure wrong -------------
# scale TEXT PATTERN FACTOR: multiply the numbers of every values row and
# numeric attribute whose group path (as lib::flatten names it, plus the
# attribute) matches PATTERN; raises if nothing matched
proc ::t70::scale {text pattern factor} {
    set lines [split $text \n]
    # each group's label: its args, or for `name ()` its related_pin/when
    # (which may come after the figures, as `when` does in leakage_power)
    set path {}
    set stack {}
    set n [llength $lines]
    for {set i 0} {$i < $n} {incr i} {
        set line [lindex $lines $i]
        if {[regexp {^\s*(\w+) \(([^)]*)\) \{\s*$} $line -> g args]} {
            if {$args eq ""} {
                set depth 0
                for {set j [expr {$i + 1}]} {$j < $n} {incr j} {
                    set l [lindex $lines $j]
                    if {[string match "*\{" [string trim $l]]} { incr depth }
                    if {[string trim $l] eq "\}"} { if {$depth == 0} break; incr depth -1 }
                    if {$depth == 0 && [regexp {^\s*(related_pin|when) : "([^"]*)";} $l -> - v]} { set args $v; break }
                }
            }
            lappend stack "$g\($args\)"
        } elseif {[regexp {^\s*\}\s*$} $line]} {
            set stack [lrange $stack 0 end-1]
        }
        lappend path [join $stack /]
    }
    set out {}
    set hits 0
    foreach line $lines p $path {
        if {[regexp {^(\s*)"([^"]*)"(.*)$} $line -> ind nums rest] && [string match $pattern $p/values]} {
            set nums [join [lmap x [split $nums ,] {format %.6g [expr {[string trim $x] * $factor}]}] ", "]
            set line "$ind\"$nums\"$rest"
            incr hits
        } elseif {[regexp {^(\s*)(\w+) : ([-0-9.eE+]+);$} $line -> ind name v] && [string match $pattern $p/$name]} {
            set line "$ind$name : [format %.6g [expr {$v * $factor}]];"
            incr hits
        } elseif {[regexp {^(\s*)(\w+_range) \(([^)]*)\);$} $line -> ind name v] && [string match $pattern $p/$name]} {
            set v [join [lmap x [split $v ,] {format %.6g [expr {[string trim $x] * $factor}]}] ", "]
            set line "$ind$name ($v);"
            incr hits
        }
        lappend out $line
    }
    if {!$hits} { error "damage: nothing matches $pattern" }
    return [join $out \n]
}
proc ::t70::swap {text a b} {
    if {[string first $a $text] < 0 || [string first $b $text] < 0} { error "damage: no $a or $b" }
    return [string map [list $a $b $b $a] $text]
}
# damaged CORNER NAME SCRIPT: a copy of CORNER's Liberty edited by SCRIPT
# (which gets the text in $text), checked by the bench; raises as the bench does
proc ::t70::damaged {corner name script {from ""}} {
    variable libs; variable work
    if {$from eq ""} { set from $corner }
    set f [open [dict get $libs $from]]; set text [read $f]; close $f
    set new [apply [list text $script ::t70] $text]
    if {$new eq $text} { error "damage $name changed nothing" }
    set d [file join $work damaged]
    file mkdir $d
    set out [file join $d ${corner}_$name.lib]
    set f [open $out w]; puts -nonewline $f $new; close $f
    bench::check $out $corner [dict get $::t70_bench $corner] [file join $work bench]
}

::t::check "liberty: an unedited copy of the typ Liberty passes the bench (the damage harness itself)" {
    ::t70::damaged typ copy {string map {"comment : \"Hapcel" "comment : \"hapcel"} $text}
}
set t70_zt "*cell(hap_c2_1)/pin(Z)/timing"
foreach {c name pattern script} [list \
    typ  delay_halved  "*typ mid A->Z cell_rise*" \
         "scale \$text [list ${t70_zt}(A)/cell_rise(*)/values] 0.5" \
    slow delay_halved  "*slow mid B->Z cell_fall*" \
         "scale \$text [list ${t70_zt}(B)/cell_fall(*)/values] 0.5" \
    typ  delay_doubled "*typ mid B->Z cell_rise*" \
         "scale \$text [list ${t70_zt}(B)/cell_rise(*)/values] 2.0" \
    typ  transition_halved "*typ mid A->Z fall_transition*" \
         "scale \$text [list ${t70_zt}(A)/fall_transition(*)/values] 0.5" \
    typ  rise_fall_swapped "*typ heavy A->Z cell_*" \
         {swap $text "cell_rise (" "cell_fall ("} \
    typ  sense_negative "*timing_sense negative_unate, bench positive_unate*" \
         {string map {"timing_sense : positive_unate" "timing_sense : negative_unate"} $text} \
    typ  not_combinational "*timing_type*" \
         {string map {"timing_type : combinational" "timing_type : rising_edge"} $text} \
    typ  pin_cap_doubled "*pin A *capacitance*" \
         "scale \$text [list *cell(hap_c2_1)/pin(A)/*capacitance*] 2.0" \
    typ  internal_power_doubled "*typ mid B->Z fall_power*" \
         "scale \$text [list *pin(Z)/internal_power(B)/fall_power(*)/values] 2.0" \
    typ  passive_power_doubled "*pin A rise_power when !B*" \
         "scale \$text [list *pin(A)/internal_power(!B)/rise_power(*)/values] 2.0" \
    typ  leakage_halved "*leakage A B Z = 1 0 1*" \
         "scale \$text [list *leakage_power(A&!B&Z)/value] 0.5" \
    typ  time_unit_ps "*cell_rise*" \
         {string map {{time_unit : "1ns"} {time_unit : "1ps"}} $text} \
    typ  axes_swapped "*template variables*" \
         {swap $text "input_net_transition" "total_output_net_capacitance"} \
    typ  thresholds_off "*threshold*" \
         {string map {"output_threshold_pct_rise : 50" "output_threshold_pct_rise : 40"} $text} \
] {
    ::t::must_fail "liberty: bench catches the $c Liberty with $name" \
        [list ::t70::damaged $c $name $script] $pattern
}
# the min-for-max (fast-for-slow) mix-up: the typ tables labelled slow
::t::must_fail "liberty: bench catches the typ figures passed off as the slow Liberty" {
    ::t70::damaged slow typ_as_slow {
        set c [dict get $::hapspec corners]
        string map [list [file rootname [dict get $c typ lib]] [file rootname [dict get $c slow lib]] \
            "nom_voltage : [dict get $c typ vdd]" "nom_voltage : [dict get $c slow vdd]" \
            "nom_temperature : [dict get $c typ temp]" "nom_temperature : [dict get $c slow temp]" \
            "voltage : [dict get $c typ vdd]" "voltage : [dict get $c slow vdd]" \
            "temperature : [dict get $c typ temp]" "temperature : [dict get $c slow temp]"] $text
    } typ
} "*slow mid A->Z cell_rise*"

# ---- step 10 (Liberty half): regenerate and compare --------------------------
::t::check "liberty: characterizer regenerates both corners from the extraction" {
    if {![file exists $::t70::netlist]} { error "no extraction at $::t70::netlist" }
    set out [::t::run tclsh char/char.tcl -netlist $::t70::netlist \
        -outdir [file join $::t::build char regen] -work [file join $::t::build char run]]
    puts "     [join [lsearch -all -inline [split $out \n] {char: *runs*}]]"
    expr 1
}
foreach c {typ slow} {
    ::t::check "liberty: every committed $c figure within 1% (0.5 ps) of the regenerated one" {
        set lib [dict get $::hapspec corners $c lib]
        lib::compare [file join $::t::build char regen $lib] [dict get $::t70::libs $c]
    }
}
# the compare on whole files: a regenerated copy with one table 1.5% off, one leakage
# state 1.5% off, one word changed
foreach {name script pattern} {
    power_table {scale $text {*pin(Z)/internal_power(A)/rise_power(*)/values} 1.015} "*internal_power(A)/rise_power*"
    leakage {scale $text {*leakage_power(!A&B&Z)/value} 0.985} "*leakage_power(!A&B&Z)/value*"
    sense {string map {"timing_sense : positive_unate" "timing_sense : non_unate"} $text} "*timing_sense*"
} {
    ::t::must_fail "liberty: regeneration compare catches a typ Liberty with $name changed" [list apply {{script} {
        set lib [file join $::t::build char regen [dict get $::hapspec corners typ lib]]
        set f [open $lib]; set text [read $f]; close $f
        set new [apply [list text $script ::t70] $text]
        if {$new eq $text} { error "damage changed nothing" }
        set out [file join $::t70::work damaged regen_typ.lib]
        set f [open $out w]; puts -nonewline $f $new; close $f
        lib::compare $out $lib
    }} $script] $pattern
}
