# OpenSTA sign-off of the routed block, every corner of spec.tcl:
#   sta -no_init -no_splash -exit block/sta.tcl
#   env HAP_ROOT, HAP_DESIGN, HAP_NETLIST (routed .v), HAP_SDC (the flow's final SDC),
#       HAP_LIBDIR (hapcel Liberty), HAP_SPEF_DIR (CORNER.spef), HAP_RESULT (out)
# Liberty: the kit's and hapcel's of each corner; parasitics: the corner's
# extraction.  Every setting is echoed as "hap sta: <command>" so tests read
# back what was actually applied.
# Loops: each pair of neighbouring stages closes a loop through the
# acknowledge inverter.  OpenSTA would break each where its search happens to
# close it, often on a C-element arc, and it breaks loops whatever
# set_disable_timing says; so the loops are cut here, on the kit side: each
# acknowledge inverter's output is taken off its net after the parasitics are
# read (every net keeps its extracted load; the stage's acknowledge input is
# left undriven, so its arcs below are at zero input slew).  What is left is loop-free and timed port to port: the
# request paths through every stage, the matched delay and both pause gates,
# and the consumer's acknowledge into stage 3; the result records any loop
# OpenSTA still had to break.  Every hap arc, on a path or not, is also
# reported one by one from the delay calculator.  The hap cells are the
# catalogue's (tcl/hap/catalogue.tcl): their output pin and inputs come from it.
source [file join $::env(HAP_ROOT) spec.tcl]
source [file join $::env(HAP_ROOT) tcl hap logic.tcl]
set kitlibs [file join $::env(PDK_ROOT) [dict get $::hapspec kit] libs.ref sg13g2_stdcell lib]
set corners [dict keys [dict get $::hapspec corners]]
set derates [dict get $::hapspec derates]

proc logged {args} { puts "hap sta: $args"; uplevel 1 $args }

# Captures what a report command prints.
proc captured {args} {
    sta::redirect_string_begin
    set rc [catch {uplevel 1 $args} err]
    set text [sta::redirect_string_end]
    if {$rc} { error $err }
    return $text
}

# {start end hap_insts internal arrival slack} of the worst path of a kind.
proc path_summary {pe} {
    set pts [get_property $pe points]
    set pins {}
    foreach pt $pts { lappend pins [get_full_name [get_property $pt pin]] }
    set a0 [get_property [lindex $pts 0] arrival]
    set a1 [get_property [lindex $pts end] arrival]
    set haps {}
    foreach p $pins {
        if {[regexp {^(.+)/(\w+)$} $p -> inst pin] && [dict exists $::hap_out $inst]
            && [dict get $::hap_out $inst] eq $pin} {
            lappend haps $inst
        }
    }
    return [dict create start [lindex $pins 0] end [lindex $pins end] pins $pins hap $haps \
                internal [expr {$a1 - $a0}] arrival $a1 slack [get_property $pe slack]]
}

proc worst {corner kind args} {
    set pe [find_timing_paths -path_delay $kind -corner $corner -group_path_count 1 {*}$args]
    if {[llength $pe] == 0} { return {} }
    return [path_summary [lindex $pe 0]]
}

logged define_corners {*}$corners
foreach c $corners {
    logged read_liberty -corner $c [file join $kitlibs [dict get $::hapspec corners $c kitlib]]
    logged read_liberty -corner $c [file join $::env(HAP_LIBDIR) [dict get $::hapspec corners $c lib]]
}
logged read_verilog $::env(HAP_NETLIST)
logged link_design $::env(HAP_DESIGN)
# every instance of a catalogue cell: its cell, output pin and inputs
set hap_insts {}
foreach inst [get_cells *] {
    set ref [get_property $inst ref_name]
    if {$ref ni [hap::cell_list all]} continue
    set info [hap::cell_info $ref]
    dict set hap_insts [get_full_name $inst] \
        [dict create cell $ref output [dict get $info output] inputs [dict get $info inputs]]
    dict set hap_out [get_full_name $inst] [dict get $info output]
}
set hap_insts [dict create {*}[lsort -stride 2 $hap_insts]]
logged read_sdc $::env(HAP_SDC)
foreach c $corners {
    logged read_spef -corner $c [file join $::env(HAP_SPEF_DIR) $c.spef]
}
# the loop cuts: the inverters between two stages (u_ack_inv3 hangs off the
# ack_in port and closes no loop)
foreach inst {u_ack_inv0 u_ack_inv1 u_ack_inv2} {
    set net [get_full_name [get_nets -of_objects [get_pins $inst/Y]]]
    logged disconnect_pin $net $inst/Y
}
set disabled [captured report_disabled_edges]
puts "hap sta: disabled edges:\n$disabled"

# disabled: one {instance from to why..} a disabled edge (`loop` where
# OpenSTA broke a loop itself)
set result [dict create corners {} libs {} disabled [lmap l [split [string trim $disabled] \n] { string trim $l }]]
foreach lib [get_libs *] {
    dict lappend result libs [list [get_name $lib] [get_property $lib filename]]
}

# Underated first, so the derates' effect can be measured on the same paths.
set raw [dict create]
foreach c $corners {
    dict set raw $c max [worst $c max]
    dict set raw $c min [worst $c min]
}
logged set_timing_derate -early [dict get $derates early]
logged set_timing_derate -late [dict get $derates late]

proc names {objs} { set n {}; foreach o $objs { lappend n [get_full_name $o] }; return [lsort $n] }
set ports_in [names [all_inputs]]
set ports_out [names [all_outputs]]
foreach c $corners {
    set r [dict create]
    foreach kind {max min} {
        set w [worst $c $kind]
        dict set r $kind $w
        # the same path underated: the ratio of the internal delays is the
        # derate the analysis really applied
        dict set r ${kind}_raw [dict get $raw $c $kind]
    }
    puts "hap sta: corner $c worst max path:\n[captured report_checks -path_delay max -corner $c -fields {slew cap input_pins} -digits 4]"
    puts "hap sta: corner $c worst min path:\n[captured report_checks -path_delay min -corner $c -fields {slew cap input_pins} -digits 4]"
    # and the worst path on through each hap instance's output: one path
    # cannot pass every cell of the block, each cell is shown on its own
    dict for {inst o} $::hap_out {
        puts "hap sta: corner $c worst max path through $inst/$o:\n[captured report_checks -path_delay max -corner $c -through [get_pins $inst/$o] -fields {slew cap input_pins} -digits 4]"
    }
    # port to port, where the broken loops leave a path
    set pp {}
    foreach i $ports_in {
        foreach o $ports_out {
            set w [worst $c max -from [get_ports $i] -to [get_ports $o]]
            if {$w ne {}} { lappend pp [list $i $o [dict get $w internal] [dict get $w hap]] }
        }
    }
    dict set r ports $pp
    # the worst path through each input of each hap instance and on through
    # its output (none where a broken loop leaves no path)
    set through {}
    dict for {inst d} $hap_insts {
        set out [get_pins $inst/[dict get $d output]]
        foreach pin [dict get $d inputs] {
            foreach kind {max min} {
                dict set through $inst $pin $kind [worst $c $kind -through [get_pins $inst/$pin] -through $out]
            }
        }
    }
    dict set r through $through
    # every arc of every hap instance, as the Liberty has it, from the delay
    # calculator: {inst {pin {rise|fall (output edge) delay}}}; where `when`
    # groups split an edge, the largest of their delays
    set arcs {}
    dict for {inst d} $hap_insts {
        set o [dict get $d output]
        foreach pin [dict get $d inputs] {
            set txt [captured report_dcalc -from $inst/$pin -to $inst/$o -corner $c -digits 5]
            set e {}
            foreach line [split $txt \n] {
                if {[regexp "^\\S+ (\\^|v) -> $o (\\^|v)" $line -> - edge]} {
                    set tr [expr {$edge eq "^" ? "rise" : "fall"}]
                } elseif {[regexp {^Delay = (\S+)} $line -> val]} {
                    if {![dict exists $e $tr] || $val > [dict get $e $tr]} { dict set e $tr $val }
                }
            }
            dict set arcs $inst $pin $e
        }
    }
    dict set r arcs $arcs
    dict set result corners $c $r
}
dict set result derates $derates
dict set result hap_insts $hap_insts
set h [open $::env(HAP_RESULT) w]; puts $h $result; close $h
puts "hap sta: wrote $::env(HAP_RESULT)"
