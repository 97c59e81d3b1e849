#!/usr/bin/env tclsh
# hap::wrapper: one wrapper at one size and corner, end to end.
#
#   tclsh wrapper/run.tcl KIND ?-ctl N? ?-data M? ?-corner C? ?-out DIR? ?-force 1? ?-csv FILE?
#   make wrapper W=KIND CTL=N DATA=M CORNER=C
#   (Magic, hapcel.magicrc)  hap::wrapper KIND -ctl N -data M -corner C
#
# Steps, a progress line each: the structural netlist (wrapper/wrapper.tcl);
# ORFS places and routes it as it is (flow/orfs.tcl, flow/config.mk); the
# routed netlist must be the one that went in; the kit's DRC and LVS of the
# merged GDS (hap cells compared as cells); Magic extracts the routed GDS
# (parasitic C, hap::extract_pex); the bench (wrapper/bench.tcl) runs the
# extraction in ngspice and the row is printed: energy per two-phase cycle
# (two events: every input up, then down) from the wrapper's supplies, its
# control part (the same less the data flops' supply), Cin[N-1] -> Dout[M-1]
# delay (the worst over the measured events), GC width (mean and least),
# routed core area and the cells' summed area, and every check's verdict.
# A row with a failed check is printed as failed (hapw::rank leaves it out).
#
# The layout (netlist, ORFS, DRC, LVS, extraction) is made once per size in
# OUT/layout and reused while its inputs are unchanged; the row in
# OUT/CORNER likewise, while the layout and the bench's code are unchanged
# (-force 1 makes both again).  Default OUT: build/wrapper/<design>.
# Exit status: 0 the row passed; 3 it failed a check, DRC or LVS (the row is
# written first); 2 a bad option, a missing view or another kit (`nokit`);
# 1 a step that could not run.
set here [file dirname [file normalize [info script]]]
# the kit asked for, read before sim/common.tcl sets PDK for ngspice's .spiceinit
if {![info exists ::hapw_pdk]} { set ::hapw_pdk [expr {[info exists env(PDK)] ? $env(PDK) : ""}] }
source [file join $here bench.tcl]
source [file join $hapw::root flow orfs.tcl]
source [file join $hapw::root block checks.tcl]

proc hapw::say {msg} { puts "hap wrapper: $msg"; flush stdout }

# kit_check: the kit must be ihp-sg13g2 under PDK_ROOT; anything else is `nokit`.
proc hapw::kit_check {} {
    global env
    set pdk $::hapw_pdk
    if {$pdk ne [dict get $::hapspec kit]} {
        error "nokit: hap::wrapper needs PDK=[dict get $::hapspec kit] (PDK is '$pdk')"
    }
    if {![file isdirectory [file join $env(PDK_ROOT) $pdk libs.ref sg13g2_stdcell]]} {
        error "nokit: no [dict get $::hapspec kit] kit under PDK_ROOT=$env(PDK_ROOT)"
    }
}

# inputs KIND CTL DATA: dict name -> file of everything the layout reads;
# a missing one is an error naming it (and the command that makes it).
proc hapw::layout_inputs {kind ctl data} {
    global env
    set kit [file join $env(PDK_ROOT) [dict get $::hapspec kit] libs.ref sg13g2_stdcell]
    set in [dict create kitcdl [file join $kit cdl sg13g2_stdcell.cdl] \
                kitgds [file join $kit gds sg13g2_stdcell.gds] kitlef [file join $kit lef sg13g2_stdcell.lef]]
    # the layout's own code (not the bench's: a new bench reuses the layout)
    foreach f [concat [glob -directory $hapw::root/flow *] [list $hapw::here/wrapper.tcl $hapw::here/run.tcl] \
                   [list $hapw::root/tcl/hap/catalogue.tcl $hapw::root/tcl/hap/views.tcl \
                        $hapw::root/scripts/kit_drc.py $hapw::root/scripts/kit_lvs.py]] {
        dict set in src_[file tail $f] $f
    }
    foreach c [dict keys [dict get $::hapspec corners]] {
        dict set in kitlib_$c [file join $kit lib [dict get $::hapspec corners $c kitlib]]
        dict set in lib_$c [file join $hapw::root libs.ref hapcel lib [dict get $::hapspec corners $c lib]]
    }
    foreach cell [hap_cells $kind $ctl $data] {
        dict set in lef_$cell [file join $hapw::root build views $cell $cell.lef]
        dict set in gds_$cell [file join $hapw::root build views $cell $cell.gds]
        dict set in cdl_$cell [file join $hapw::root cells $cell $cell.cdl]
    }
    foreach {k f} $in {
        if {![file exists $f]} {
            error "missing view $k: $f[expr {[string match {[lg]*_hap_*} $k] ? " (make views)" : ""}]"
        }
    }
    return $in
}

# layout_spec: what the layout reads of spec.tcl (the kit, the row, the
# corners' Liberty, the SDC's values and limits, `wrapper` but the bench's
# own keys): a setting of a bench, the characterizer's or this bench's,
# reuses the layout, as a new wrapper/bench.tcl does.
proc hapw::layout_spec {} {
    set s [dict filter $::hapspec key kit row corners limits derates sdc extracted wrapper]
    return [dict replace $s wrapper [dict remove [dict get $s wrapper] period stagger \
        in_slew load warmup measured tmax options swing glitch settle cv2_rel_tol cv2_abs_fj agree csv_rel]]
}

# layout KIND CTL DATA OUT FORCE: the routed, signed-off, extracted wrapper in
# OUT/layout; returns its summary dict.
proc hapw::layout {kind ctl data out force} {
    global env
    set design [design $kind $ctl $data]
    set dir [file join $out layout]
    set in [layout_inputs $kind $ctl $data]
    set fp [hapflow::fingerprint [dict values $in] [list $kind $ctl $data [layout_spec]]]
    if {!$force && [hapflow::up_to_date $dir $fp]} {
        say "$design layout up to date ($dir)"
        return [slurp [file join $dir summary.tcl]]
    }
    file delete -force $dir
    hapflow::init $dir "hap wrapper: $design"
    set v [file join $dir $design.v]
    hapflow::spit $v [verilog $kind $ctl $data]
    say "$design netlist $v ([llength [dict get [structure $kind $ctl $data] insts]] instances)"
    set sdc [hapflow::sdc [file join $dir $design.sdc]]
    set cells [hap_cells $kind $ctl $data]
    set env(PDK) [dict get $::hapspec kit]
    set env(HAP_DESIGN) $design
    set env(HAP_NETLIST) $v
    set env(HAP_SDC) $sdc
    set env(HAP_SEED) 42
    set env(HAP_CORNERS) typ
    set env(HAP_TYP_LIBS) [list [dict get $in kitlib_typ] [dict get $in lib_typ]]
    set env(HAP_CORE_UTILIZATION) [spec utilization]
    set env(HAP_PDN_RAILS) straps
    # a kit-only wrapper has no hap cell: the kit's own LEF stands in
    set env(HAP_LEFS) [expr {[llength $cells] ? [lmap c $cells {dict get $in lef_$c}] : [dict get $in kitlef]}]
    set env(HAP_GDS) [lmap c $cells {dict get $in gds_$c}]
    # Detailed routing takes the pin access global routing made (kept in the
    # database) instead of making it again, ORFS's arguments otherwise (these
    # replace them all); global placement on one thread (flow/one_thread.tcl).
    # A, B, C at 4 x 16: the same final DEF and GDS; ORFS's steps 175, 145,
    # 188 -> 68, 58, 88 s of CPU.  Not taken: pin access stopping at a pin's
    # first valid access point (pin_access -min_access_points 1, a
    # PRE_GLOBAL_ROUTE hook): A's global routing 53 -> 10 s of CPU, every
    # pin's preferred access point the same, but some Via1 land elsewhere and
    # the routes with them (DRC 0, LVS match): B's delay +0.76 %, control
    # energy +0.56 %.
    set r [hapflow::orfs [file join $hapw::root flow config.mk] $design \
               "DETAILED_ROUTE_ARGS=-or_seed $env(HAP_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access" \
               PRE_GLOBAL_PLACE_SKIP_IO_TCL=[file join $hapw::root flow one_thread.tcl] \
               PRE_GLOBAL_PLACE_TCL=[file join $hapw::root flow one_thread.tcl]]
    # the routed netlist is the one that went in (fill and tap cells aside)
    set diff [hapblock::netlist_diff [hapblock::parse_verilog [slurp $v]] \
                  [hapblock::parse_verilog [slurp [dict get $r netlist_out]]] {sg13g2_fill_* sg13g2_decap_*}]
    set cdls [lmap c $cells {dict get $in cdl_$c}]
    set topcdl [file join $dir ${design}_top.cdl]
    set area [hapflow::cdl [dict get $r odb] [concat [list [dict get $in kitcdl]] $cdls] $topcdl]
    set lvs_cdl [file join $dir ${design}_lvs.cdl]
    hapflow::lvs_netlist $design $topcdl $cdls [dict get $in kitcdl] $lvs_cdl [hapflow::physical $area]
    set drc [hapflow::kit_drc [dict get $r gds] $design [file join $dir drc]]
    set lvs [hapflow::kit_lvs [dict get $r gds] $lvs_cdl $design [file join $dir lvs]]
    # Magic's extraction of the routed GDS, as the cells' views are made
    set t0 [clock milliseconds]
    set pex [hapsim::magic_extract [dict get $r gds] $design [file join $dir pex]]
    say "$design extraction [format %.1f [expr {([clock milliseconds] - $t0)/1000.0}]] s ($pex)"
    set s [dict create kind $kind ctl $ctl data $data design $design netlist $v gds [dict get $r gds] \
        pex $pex netlist_out [dict get $r netlist_out] netlist_diff $diff lvs_cdl $lvs_cdl \
        drc_total [dict get $drc total] drc_rc [dict get $drc rc] lvs_ok [dict get $lvs ok] \
        lvs_summary [file join $dir lvs lvs_summary.txt] \
        core_area [dict get $area core_area] cell_area [hapflow::cell_area $area] area $area \
        times [hapflow::times]]
    hapflow::stamp $dir $fp $s
    say "$design DRC [dict get $drc total], LVS [expr {[dict get $lvs ok] ? "match" : "FAIL"}],\
        netlist [expr {[llength $diff] ? "CHANGED" : "as written"}]"
    return $s
}

# ---------------------------------------------------------------- the bench
# bench LAYOUT CORNER OUT: the simulation of the extraction; returns the
# row dict (figures, checks).
proc hapw::bench {lay corner out} {
    set dir [file join $out $corner]
    file delete -force $dir
    file mkdir $dir
    hapsim::spiceinit $dir
    set ctl [dict get $lay ctl]; set data [dict get $lay data]
    set etext [slurp [dict get $lay pex]]
    set parsed [parse_pex $etext]
    set roles [roles $parsed $data]
    set probes [dict create gc [dict get $roles gc] cout_d [dict get $roles cout_d]]
    lassign [bench_netlist $etext $roles [dict values $probes]] btext added
    unbench $btext $roles $etext
    hapflow::spit [file join $dir bench_netlist.spice] $btext
    set nl [file join $dir wrapper.spice]
    hapsim::prep_netlist [file join $dir bench_netlist.spice] $nl [hapsim::spec extracted pre_layout]
    set buf [file join $dir buf.spice]
    hapsim::prep_netlist [hapsim::kit_extraction sg13g2_buf_1] $buf [hapsim::spec extracted pre_layout]
    set top [dict get $parsed top]
    # the bench node of each port of the bench subcircuit
    set pnames [dict create VDD vdd VSS 0 VDD_DATA vdd_data]
    dict for {name net} $probes { dict set pnames [safe_net $net] $name }
    set nodes [lmap p [concat [dict get $parsed subckts $top ports] $added] {
        expr {[dict exists $pnames $p] ? [dict get $pnames $p] : [string tolower $p]}
    }]
    set cv2 [cv2_plan $parsed $roles $dir]
    set deck [deck $corner $top $nodes $ctl $data $nl $buf]
    set deck [string map [list "\n.endc" "\n[dict get $cv2 meas]\n.endc"] $deck]
    set t0 [clock milliseconds]
    set logs [hapsim::pool [list [list $dir bench $deck] \
                  [list $dir opcaps [opcaps_deck $corner $top $nodes $ctl $data $nl $buf $cv2]]] \
                  [hapsim::jobs 2]]
    say "[dict get $lay design] $corner bench [format %.1f [expr {([clock milliseconds] - $t0)/1000.0}]] s"
    set log [dict get $logs $dir/bench]
    dict set cv2 oplog [dict get $logs $dir/opcaps]
    set w [waves [file join $dir waves.dat]]
    set m [hapsim::meas_values $log {q_all q_data q_in}]
    return [figures $lay $corner $w $m $log $cv2 $dir]
}

# figures LAYOUT CORNER W M LOG CV2 DIR: the row: figures and checks.
proc hapw::figures {lay corner w m log cv2 dir} {
    set ctl [dict get $lay ctl]; set data [dict get $lay data]
    set vdd [dict get [hapsim::corner $corner] vdd]
    set all [measure $w $ctl $data $corner]
    set ev [lrange $all [spec warmup] end]
    set cycles [expr {[spec measured] / 2.0}]
    set e_all [expr {-$vdd * ([dict get $m q_all] + [dict get $m q_data]) * 1e15 / $cycles}]
    set e_data [expr {-$vdd * [dict get $m q_data] * 1e15 / $cycles}]
    # figures over the measured events; a missing edge is a failed check
    set widths {}; set delays {}; set missing {}
    foreach e $ev {
        if {[dict get $e gc_fall] eq "" || [dict get $e t_cin] eq "" || [dict get $e t_dout] eq ""} {
            lappend missing "event [dict get $e k]: no GC pulse, Cin\[[expr {$ctl-1}]\] or Dout\[[expr {$data-1}]\] edge"
            continue
        }
        lappend widths [expr {([dict get $e gc_fall] - [dict get $e gc_rise]) * 1e3}]
        lappend delays [expr {([dict get $e t_dout] - [dict get $e t_cin]) * 1e3}]
    }
    if {[llength $missing]} { set widths {NaN}; set delays {NaN} }
    set checks [dict create]
    dict set checks edges $missing
    dict set checks pulses [check_pulses $w $vdd $all]
    dict set checks cout [check_cout $w $vdd $all]
    dict set checks dout [check_dout $w $vdd $all $data]
    dict set checks state [check_state $w $vdd $all $data]
    dict set checks swing [check_swing $w $vdd $ev [dict create clocks v(gc)]]
    dict set checks mpw [check_mpw $w $vdd $ev [list hapw::mpw $corner]]
    set ds [dict create cout_flop v(cout_d)]
    for {set i 0} {$i < $data} {incr i} { dict set ds d$i v(din$i) }
    dict set checks setup_hold [check_setup_hold $w $vdd $ev $ds [list hapw::constraint $corner]]
    lassign [cv2_total $cv2 $log $vdd $data] cv2_fj cv2_nodes
    dict set checks cv2 [cv2_check $e_all $cv2_fj]
    set warn [sim_warnings $log]
    dict set checks sim [expr {[llength $warn] ? [list "ngspice warnings: [lrange $warn 0 4]"] : {}}]
    dict set checks drc [expr {[dict get $lay drc_total] eq "0" ? {} : [list "kit DRC: [dict get $lay drc_total] errors"]}]
    dict set checks lvs [expr {[dict get $lay lvs_ok] ? {} : [list "kit LVS: no match ([dict get $lay lvs_summary])"]}]
    dict set checks netlist [dict get $lay netlist_diff]
    set failed [dict keys [dict filter $checks script {k v} {expr {[llength $v] > 0}}]]
    return [dict create wrapper [dict get $lay kind] ctl $ctl data $data corner $corner \
        energy_fj $e_all data_fj $e_data control_fj [expr {$e_all - $e_data}] cv2_fj $cv2_fj \
        delay_ps [worst $delays] gc_width_mean_ps [mean $widths] gc_width_min_ps [least $widths] \
        core_area_um2 [dict get $lay core_area] cell_area_um2 [dict get $lay cell_area] \
        verdict [expr {[llength $failed] ? "failed" : "pass"}] failed $failed checks $checks \
        widths_ps $widths delays_ps $delays dir $dir]
}
# sim_warnings LOG: ngspice's warnings but for the operating point's path
# to convergence: gmin stepping that failed before a stepping method
# completed (source stepping, for C) found the point all the same.
proc hapw::sim_warnings {log} {
    set w [hapsim::log_warnings $log]
    if {[regexp -line {^Note: (Source|Dynamic gmin|True gmin|spice3 gmin) stepping completed} $log]} {
        set w [lsearch -all -inline -not -regexp $w {^Warning: (Dynamic gmin|True gmin|spice3 gmin) stepping failed$}]
    }
    return $w
}
# mean, worst (greatest) and least of the events' figures; "" when one is missing
proc hapw::mean {l} { return [expr {"NaN" in $l ? "" : [tcl::mathop::+ {*}$l] / double([llength $l])}] }
proc hapw::worst {l} { return [expr {"NaN" in $l ? "" : [tcl::mathfunc::max {*}$l]}] }
proc hapw::least {l} { return [expr {"NaN" in $l ? "" : [tcl::mathfunc::min {*}$l]}] }

# ---------------------------------------------------------------- rows
variable hapw::columns {wrapper ctl data corner energy_fj control_fj data_fj delay_ps
    gc_width_mean_ps gc_width_min_ps core_area_um2 cell_area_um2 verdict failed}
proc hapw::csv_head {} { return [join $hapw::columns ,] }
proc hapw::csv_row {row} {
    return [join [lmap c $hapw::columns {
        set v [dict get $row $c]
        if {[string is double -strict $v] && ![string is integer -strict $v]} { format %.2f $v } else { join $v {;} }
    }] ,]
}
proc hapw::print_row {row} {
    say [format "%-3s ctl %d data %d %-4s  %8.1f fJ/cycle (control %7.1f)  delay %6.1f ps  GC %6.1f ps (least %6.1f)  area %7.1f um2 (cells %7.1f)  %s" \
        [dict get $row wrapper] [dict get $row ctl] [dict get $row data] [dict get $row corner] \
        [dict get $row energy_fj] [dict get $row control_fj] [dict get $row delay_ps] \
        [dict get $row gc_width_mean_ps] [dict get $row gc_width_min_ps] \
        [dict get $row core_area_um2] [dict get $row cell_area_um2] \
        [expr {[dict get $row verdict] eq "pass" ? "pass" : "FAILED: [join [dict get $row failed] {, }]"}]]
    say "  checks: [join [lmap {k msgs} [dict get $row checks] {
        string cat $k " " [expr {[llength $msgs] ? "FAILED" : "ok"}]}] {, }]"
    dict for {k msgs} [dict get $row checks] {
        foreach msg [lrange $msgs 0 2] { say "  $k: $msg" }
        if {[llength $msgs] > 3} { say "  $k: ... [expr {[llength $msgs] - 3}] more" }
    }
}

# csv_read TEXT: the rows of a wrapper CSV as dicts (column -> value); a
# line with another number of fields than the header is an error.
proc hapw::csv_read {text} {
    set lines [lmap l [split [string trim $text] \n] {string trim $l}]
    set head [split [lindex $lines 0] ,]
    if {[join $head ,] ne [csv_head]} { error "CSV header '[lindex $lines 0]' is not '[csv_head]'" }
    set rows {}
    foreach l [lrange $lines 1 end] {
        set f [split $l ,]
        if {[llength $f] != [llength $head]} { error "CSV line '$l': [llength $f] fields, want [llength $head]" }
        set r {}
        foreach c $head v $f { dict set r $c $v }
        lappend rows $r
    }
    return $rows
}
# csv_compare REF NEW REL: the rows NEW made again against REF (CSV texts):
# every numeric figure within REL of the reference, every other field
# equal, the same rows in the same order; returns the differences.
proc hapw::csv_compare {ref new rel} {
    set a [csv_read $ref]; set b [csv_read $new]
    if {[llength $a] != [llength $b]} { return [list "[llength $b] rows, want [llength $a]"] }
    set bad {}
    foreach ra $a rb $b {
        set id "[dict get $ra wrapper] [dict get $ra ctl]x[dict get $ra data] [dict get $ra corner]"
        foreach c $hapw::columns {
            set x [dict get $ra $c]; set y [dict get $rb $c]
            if {[string is double -strict $x] && ![string is integer -strict $x]} {
                if {![string is double -strict $y] || abs($y - $x) > $rel * abs($x)} {
                    lappend bad "$id $c: $y, was $x (more than [expr {$rel * 100}] % off)"
                }
            } elseif {$x ne $y} {
                lappend bad "$id $c: '$y', was '$x'"
            }
        }
    }
    return $bad
}

# rank ROWS: the rows that passed every check, best first: least energy per
# cycle, then least delay, then least core area; returns {ranked failed}.
proc hapw::rank {rows} {
    set ok {}; set failed {}
    foreach r $rows {
        if {[dict get $r verdict] eq "pass"} { lappend ok $r } else { lappend failed $r }
    }
    set ok [lsort -command {apply {{a b} {
        foreach k {energy_fj delay_ps core_area_um2} {
            set x [dict get $a $k]; set y [dict get $b $k]
            if {$x < $y} { return -1 } elseif {$x > $y} { return 1 }
        }
        return 0
    }}} $ok]
    return [list $ok $failed]
}

# wrapper KIND ?options?: the command (tclsh driver and Magic's hap::wrapper).
proc hapw::wrapper {kind args} {
    set o [options $kind $args [dict create out "" force 0 csv ""]]
    kit_check
    set ctl [dict get $o ctl]; set data [dict get $o data]; set corner [dict get $o corner]
    set out [dict get $o out]
    if {$out eq ""} { set out [file join $hapw::root build wrapper [design $kind $ctl $data]] }
    set out [file normalize $out]
    if {[string first [file join $hapw::root build]/ $out/] != 0} { error "-out $out is not under [file join $hapw::root build]" }
    set lay [layout $kind $ctl $data $out [dict get $o force]]
    # the row is made again only when the layout or the bench's code, the
    # spec or the corner changed: a second call (hap::wrapper in Magic after
    # `make wrappers`, an interrupted study) simulates nothing twice
    set dir [file join $out $corner]
    # (spec.tcl by the values the bench reads, not its bytes: a comment or
    # another bench's setting changes no row)
    set fp [hapflow::fingerprint [concat [list [dict get $lay pex] [file join $out layout inputs.txt]] \
        [lmap f {wrapper/bench.tcl wrapper/run.tcl wrapper/wrapper.tcl sim/common.tcl
                 tcl/hap/catalogue.tcl tcl/hap/logic.tcl} {file join $hapw::root $f}]] \
        [list $corner [dict filter $::hapspec key kit corners char derates extracted wrapper]]]
    if {![dict get $o force] && [hapflow::up_to_date $dir $fp] && [file exists [file join $dir row.tcl]]} {
        say "[dict get $lay design] $corner row up to date ($dir)"
        set row [hapsim::load_result [file join $dir row.tcl]]
    } else {
        set row [bench $lay $corner $out]
        hapsim::save_result [file join $dir row.tcl] $row
        hapflow::stamp $dir $fp $row
    }
    print_row $row
    if {[dict get $o csv] ne ""} { hapflow::spit [dict get $o csv] "[csv_head]\n[csv_row $row]\n" }
    return $row
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {![llength $argv]} {
        puts stderr "usage: tclsh wrapper/run.tcl KIND ?-ctl N? ?-data M? ?-corner C? ?-out DIR? ?-force 1? ?-csv FILE? (KIND: [join [hapw::kinds] {, }])"
        exit 2
    }
    if {[catch {hapw::wrapper {*}$argv} row opts]} {
        puts stderr "hap wrapper: $row"
        set bad [regexp {^(hap::wrapper: |nokit: |missing view )} $row]
        exit [expr {$bad ? 2 : 1}]
    }
    exit [expr {[dict get $row verdict] eq "pass" ? 0 : 3}]
}
