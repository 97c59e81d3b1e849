# Liberty writer for the characterizer, in the kit's style (units, template
# naming, attribute order of sg13g2_stdcell_*.lib).
namespace eval char {}

proc char::num {x} { return [format %.6g $x] }
proc char::numlist {xs} { return [join [lmap x $xs {num $x}] ", "] }
proc char::mean {xs} { return [expr {[tcl::mathop::+ {*}$xs] / double([llength $xs])}] }

# table rows (one per slew) of KEY for related pin PIN
proc char::table {data pin key} {
    set rows {}
    set nslew [llength [dict get $data slews]]
    for {set i 0} {$i < $nslew} {incr i} {
        lappend rows [lmap e [dict get $data arcs $pin $i] {dict get $e $key}]
    }
    return $rows
}

proc char::emit_table {chan indent name template data rows {one_d 0}} {
    set p [string repeat " " $indent]
    puts $chan "$p$name ($template) \{"
    puts $chan "$p  index_1 (\"[numlist [dict get $data slews]]\");"
    if {!$one_d} { puts $chan "$p  index_2 (\"[numlist [dict get $data loads]]\");" }
    puts $chan "$p  values ( \\"
    set n [llength $rows]
    set i 0
    foreach r $rows {
        incr i
        puts $chan "$p    \"[numlist $r]\"[expr {$i < $n ? ", \\" : " \\"}]"
    }
    puts $chan "$p  );"
    puts $chan "$p\}"
}

proc char::write_liberty {file cell corner data} {
    set c [dict get $::hapspec corners $corner]
    set ch [dict get $::hapspec char]
    set lim [dict get $::hapspec limits]
    set libname [file rootname [dict get $c lib]]
    set ns [llength [dict get $data slews]]
    set nl [llength [dict get $data loads]]
    set dly TIMING_DELAY_${ns}x${nl}
    set pwr POWER_${ns}x${nl}
    set pas passive_POWER_${ns}x1
    set th [expr {round([dict get $ch delay_th] * 100)}]
    set lo [expr {round([dict get $ch slew_lo] * 100)}]
    set hi [expr {round([dict get $ch slew_hi] * 100)}]
    set ngv [lindex [regexp -inline {ngspice-\S+} [exec ngspice -v]] 0]

    set f [open $file w]
    puts $f "/************************************************************************
 Hapcel $libname: $cell, written by char/char.tcl ($ngv, kit models
 [dict get $c mos], [dict get $c vdd] V, [dict get $c temp] C); do not edit, regenerate:
 `tclsh char/char.tcl -outdir lib`, then `tclsh char/specify.tcl` for the .v.
 Netlist: [dict get $data source].

 C-element model.  Z takes A's value when A == B and holds otherwise.  The
 cell is a statetable (A B -> IQ, IQ held while A != B) with Z's
 state_function IQ, the form the kit uses for its clock-gate latches, so the
 function is on record; no `function` attribute, so Yosys reads it as a
 black box and never maps logic onto it.  Timing is two combinational,
 positive_unate arcs A->Z and B->Z (a C-element only ever passes an input's
 own edge to Z), which OpenSTA times through like a buffer.  cell_rise and
 rise_transition of an arc are measured with the other input already high
 (the only way that edge moves Z), cell_fall and fall_transition with it
 already low; so the arcs carry no `when`.

 Method.  Linear input ramps, slew = the ${lo}-${hi}% time (index_1, ns);
 load = a capacitor on Z (index_2, pF); delays at ${th}%, transitions ${lo}-${hi}%
 of VDD, slew_derate 1.  Internal power (pJ per edge): supply energy of the
 edge less leakage, less VDD times the charge the load took from VDD (that
 share is switching power).  Input pins: internal power of edges that leave
 Z alone (at the first load index, with `when` the other input's value).
 Pin capacitance: charge the input source delivered per edge / VDD, mean
 over every slew, load and state (switching or not) of the edge; the range
 is min..max of those.  Leakage: supply current in each state the cell can
 hold, each held 200 us (stack nodes creep for tens of us through leakage);
 cell_leakage_power is the plain mean.
************************************************************************/
"
    puts $f "library ($libname) \{"
    puts $f "  comment : \"Hapcel asynchronous cells for IHP SG13G2\";"
    foreach {k v} {
        delay_model table_lookup
        capacitive_load_unit (1,pf)
        current_unit \"1uA\"
        leakage_power_unit \"1pW\"
        pulling_resistance_unit \"1kohm\"
        time_unit \"1ns\"
        voltage_unit \"1V\"
        default_cell_leakage_power 0
        default_fanout_load 1
        default_leakage_power_density 0
    } {
        if {[string match (* $v]} { puts $f "  $k $v;" } else { puts $f "  $k : $v;" }
    }
    puts $f "  default_max_capacitance : [dict get $lim max_capacitance];"
    puts $f "  default_max_transition : [dict get $lim max_transition];"
    foreach d {fall rise} { puts $f "  input_threshold_pct_$d : $th;" }
    puts $f "  nom_process : 1;"
    puts $f "  nom_temperature : [dict get $c temp];"
    puts $f "  nom_voltage : [dict get $c vdd];"
    foreach d {fall rise} { puts $f "  output_threshold_pct_$d : $th;" }
    puts $f "  slew_derate_from_library : 1;"
    foreach d {fall rise} { puts $f "  slew_lower_threshold_pct_$d : $lo;" }
    foreach d {fall rise} { puts $f "  slew_upper_threshold_pct_$d : $hi;" }
    puts $f "  operating_conditions ($libname) \{"
    puts $f "    process : 1;"
    puts $f "    temperature : [dict get $c temp];"
    puts $f "    voltage : [dict get $c vdd];"
    puts $f "  \}"
    puts $f "  default_operating_conditions : $libname;"
    set i1 "index_1 (\"[numlist [dict get $data slews]]\");"
    set i2 "index_2 (\"[numlist [dict get $data loads]]\");"
    puts $f "  power_lut_template ($pwr) \{"
    puts $f "    variable_1 : input_transition_time;"
    puts $f "    variable_2 : total_output_net_capacitance;"
    puts $f "    $i1\n    $i2\n  \}"
    puts $f "  lu_table_template ($dly) \{"
    puts $f "    variable_1 : input_net_transition;"
    puts $f "    variable_2 : total_output_net_capacitance;"
    puts $f "    $i1\n    $i2\n  \}"
    puts $f "  power_lut_template ($pas) \{"
    puts $f "    variable_1 : input_transition_time;"
    puts $f "    $i1\n  \}"

    set leak [dict get $data leakage]
    puts $f "  cell ($cell) \{"
    puts $f "    area : [num [dict get $data area]];"
    puts $f "    cell_footprint : \"c2\";"
    puts $f "    cell_leakage_power : [num [mean [dict values $leak]]];"
    dict for {w v} $leak {
        puts $f "    leakage_power () \{\n      value : [num $v];\n      when : \"$w\";\n    \}"
    }
    puts $f "    statetable (\"A B\", \"IQ\") \{"
    puts $f "      table : \"L L : - : L ,\\"
    puts $f "               H H : - : H ,\\"
    puts $f "               L H : - : N ,\\"
    puts $f "               H L : - : N \";"
    puts $f "    \}"
    puts $f "    pin (IQ) \{\n      direction : \"internal\";\n      internal_node : \"IQ\";\n    \}"
    puts $f "    pin (Z) \{"
    puts $f "      direction : \"output\";"
    puts $f "      state_function : \"IQ\";"
    puts $f "      min_capacitance : [num [lindex [dict get $data loads] 0]];"
    puts $f "      max_capacitance : [dict get $lim max_capacitance];"
    foreach pin {A B} {
        puts $f "      timing () \{"
        puts $f "        related_pin : \"$pin\";"
        puts $f "        timing_sense : positive_unate;"
        puts $f "        timing_type : combinational;"
        foreach {name key} {cell_rise rise rise_transition rise_tr cell_fall fall fall_transition fall_tr} {
            emit_table $f 8 $name $dly $data [table $data $pin $key]
        }
        puts $f "      \}"
    }
    foreach pin {A B} {
        puts $f "      internal_power () \{"
        puts $f "        related_pin : \"$pin\";"
        emit_table $f 8 rise_power $pwr $data [table $data $pin e_rise]
        emit_table $f 8 fall_power $pwr $data [table $data $pin e_fall]
        puts $f "      \}"
    }
    puts $f "    \}"
    foreach pin {A B} other {B A} {
        set rise {}; set fall {}
        foreach row [table $data $pin cap_rise] { lappend rise {*}$row }
        foreach row [table $data $pin cap_prise] { lappend rise {*}$row }
        foreach row [table $data $pin cap_fall] { lappend fall {*}$row }
        foreach row [table $data $pin cap_pfall] { lappend fall {*}$row }
        puts $f "    pin ($pin) \{"
        puts $f "      direction : \"input\";"
        puts $f "      max_transition : [dict get $lim max_transition];"
        puts $f "      capacitance : [num [mean [concat $rise $fall]]];"
        puts $f "      rise_capacitance : [num [mean $rise]];"
        puts $f "      rise_capacitance_range ([num [tcl::mathfunc::min {*}$rise]], [num [tcl::mathfunc::max {*}$rise]]);"
        puts $f "      fall_capacitance : [num [mean $fall]];"
        puts $f "      fall_capacitance_range ([num [tcl::mathfunc::min {*}$fall]], [num [tcl::mathfunc::max {*}$fall]]);"
        # edges of this pin that leave Z alone: rising with the other input
        # low, falling with it high (first load index; Z does not move)
        foreach {when pname key} [list "!$other" rise_power cap_prise "$other" fall_power cap_pfall] {
            set ekey [expr {$key eq "cap_prise" ? "e_prise" : "e_pfall"}]
            set col [lmap row [table $data $pin $ekey] {lindex $row 0}]
            puts $f "      internal_power () \{"
            puts $f "        when : \"$when\";"
            emit_table $f 8 $pname $pas $data [list $col] 1
            puts $f "      \}"
        }
        puts $f "    \}"
    }
    puts $f "  \}"
    puts $f "\}"
    close $f
}
