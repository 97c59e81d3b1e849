# OpenSTA sign-off of the routed hap_ring, every corner of spec.tcl:
#   sta -no_init -no_splash -exit block/sta.tcl
#   env HAP_ROOT, HAP_NETLIST (routed .v), HAP_SDC (the flow's final SDC),
#       HAP_LIBDIR (hapcel Liberty), HAP_SPEF_DIR (CORNER.spef), HAP_RESULT (out)
# Liberty: the kit's and hapcel's of each corner; parasitics: the corner's
# extraction.  Every setting is echoed as "hap sta: <command>" so tests read
# back what was actually applied.  The ring's handshake loops are broken by
# OpenSTA's own loop breaking; the C-element arcs it disables there are still
# reported, one by one, from the delay calculator.
source [file join $::env(HAP_ROOT) spec.tcl]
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
        if {[regexp {^(.+)/Z$} $p -> inst] && [get_property [get_cells $inst] ref_name] eq "hap_c2_1"} {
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
logged link_design hap_ring
logged read_sdc $::env(HAP_SDC)
foreach c $corners {
    logged read_spef -corner $c [file join $::env(HAP_SPEF_DIR) $c.spef]
}
puts "hap sta: disabled edges:\n[captured report_disabled_edges]"

set result [dict create corners {} libs {}]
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
set hap_insts [names [get_cells -filter "ref_name == hap_c2_1" *]]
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
    # port to port, where the broken loops leave a path
    set pp {}
    foreach i $ports_in {
        foreach o $ports_out {
            set w [worst $c max -from [get_ports $i] -to [get_ports $o]]
            if {$w ne {}} { lappend pp [list $i $o [dict get $w internal] [dict get $w hap]] }
        }
    }
    dict set r ports $pp
    # every C-element arc, rise and fall, from the delay calculator
    set arcs {}
    foreach inst $hap_insts {
        foreach pin {A B} {
            set txt [captured report_dcalc -from $inst/$pin -to $inst/Z -corner $c -digits 5]
            set d {}
            foreach line [split $txt \n] {
                if {[regexp {^\S+ (\^|v) -> Z } $line -> edge]} {
                    set tr [expr {$edge eq "^" ? "rise" : "fall"}]
                } elseif {[regexp {^Delay = (\S+)} $line -> val]} {
                    dict set d $tr $val
                }
            }
            dict set arcs $inst $pin $d
        }
    }
    dict set r arcs $arcs
    dict set result corners $c $r
}
dict set result derates $derates
set h [open $::env(HAP_RESULT) w]; puts $h $result; close $h
puts "hap sta: wrote $::env(HAP_RESULT)"
