#!/usr/bin/env tclsh
# Places, routes and signs off the hap_fifo block (block/hap_fifo.v):
#   tclsh block/run.tcl ?-views DIR? ?-libdir DIR? ?-netlist FILE? ?-out DIR? ?-force 1?
# The flow's design files and the runner are shared (flow/: config.mk, the
# OpenROAD scripts, orfs.tcl).
# Defaults: block/hap_fifo.v (module hap_fifo), build/views (<cell>/<cell>.lef
# and .gds for every cell of the catalogue), libs.ref/hapcel/lib/ (hapcel
# Liberty named in spec.tcl, every cell), build/block.  The netlist must use
# every cell of the catalogue (tcl/hap/catalogue.tcl).  Steps: SDC from
# spec.tcl; ORFS on platform ihp-sg13g2 with every corner of spec.tcl (the
# netlist goes in as written: no synthesis); CDL and areas from the routed
# database; per-corner extraction and OpenSTA; kit DRC and kit LVS of the
# merged GDS.  Writes OUT/summary.tcl, a Tcl dict with the verdicts, numbers
# and step times the tests read, and reuses it while no input changed.
# Exit status 3 when DRC or LVS fails (the summary is written first), 2 for a
# missing input or a netlist that misses a catalogue cell, 1 when a step fails.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $root spec.tcl]
source [file join $root tcl hap logic.tcl]
source [file join $root flow orfs.tcl]

set design hap_fifo
set opt [dict create views [file join $root build views] netlist [file join $here $design.v] \
             libdir [file join $root libs.ref hapcel lib] out [file join $root build block] force 0]
if {[llength $argv] % 2} { error "usage: tclsh block/run.tcl ?-views DIR? ?-libdir DIR? ?-netlist FILE? ?-out DIR? ?-force 1?" }
foreach {k v} $argv {
    switch -- $k {
        -views - -libdir - -netlist - -out { dict set opt [string range $k 1 end] [file normalize $v] }
        -force { dict set opt force $v }
        default { error "unknown option $k" }
    }
}
set out [dict get $opt out]
# OUT is wiped on every fresh run: keep it inside build/
if {[string first [file join $root build]/ $out/] != 0} { error "-out $out is not under [file join $root build]" }
set views [dict get $opt views]
set libdir [dict get $opt libdir]
set kit [file join $env(PDK_ROOT) [dict get $::hapspec kit] libs.ref sg13g2_stdcell]
set rcxdir [file join $env(PDK_ROOT) [dict get $::hapspec kit] libs.tech librelane openrcx]
set corners [dict keys [dict get $::hapspec corners]]
set seed 42   ;# OR_SEED: detailed routing's only random choice
set cells [hap::cell_list all]

# Inputs, all of which must exist; their sizes and times decide reuse.
set in [dict create \
    netlist [dict get $opt netlist] \
    kitcdl [file join $kit cdl sg13g2_stdcell.cdl] \
    kitgds [file join $kit gds sg13g2_stdcell.gds] \
    kitlef [file join $kit lef sg13g2_stdcell.lef] \
    drc [file join $root scripts kit_drc.py] lvs [file join $root scripts kit_lvs.py]]
# the flow's own scripts and config: a changed report or step is a new run
foreach f [lsort [glob -directory $here *.tcl]] { dict set in script_[file tail $f] $f }
foreach f [lsort [glob -directory [file join $root flow] *.tcl config.mk]] { dict set in flow_[file tail $f] $f }
foreach cell $cells {
    dict set in lef_$cell [file join $views $cell $cell.lef]
    dict set in gds_$cell [file join $views $cell $cell.gds]
    dict set in cdl_$cell [file join $root cells $cell $cell.cdl]
}
foreach c $corners {
    dict set in lib_$c [file join $libdir [dict get $::hapspec corners $c lib]]
    dict set in kitlib_$c [file join $kit lib [dict get $::hapspec corners $c kitlib]]
    dict set in rcx_$c [file join $rcxdir ihp-sg13g2.[dict get $::hapspec corners $c rc].magic.rules]
}
foreach {k f} $in {
    if {![file exists $f]} { puts stderr "hap block: missing input $k: $f"; exit 2 }
}
proc inputs {kind} {
    global in cells
    lmap cell $cells { dict get $in ${kind}_$cell }
}
# The block shows every cell of the catalogue, and no hap cell besides.
set used [lsort -unique [regexp -all -inline {\mhap_\w+(?=\s+\w+\s*\()} \
    [regsub -all {//[^\n]*} [hapflow::slurp [dict get $in netlist]] {}]]]
set unused [lmap cell $cells { if {$cell in $used} continue; set cell }]
set unknown [lmap cell $used { if {$cell in $cells} continue; set cell }]
if {[llength $unused] || [llength $unknown]} {
    puts stderr "hap block: [dict get $in netlist] must use every catalogue cell:\
        missing {$unused}, not in the catalogue {$unknown}"
    exit 2
}
set fingerprint [hapflow::fingerprint [concat [dict values $in] [glob -directory $here *] \
    [glob -directory [file join $root flow] *] [file join $root spec.tcl] \
    [glob -directory [file join $root tcl hap] catalogue.tcl logic.tcl]]]
if {![dict get $opt force] && [hapflow::up_to_date $out $fingerprint]} {
    puts "hap block: up to date ([file join $out summary.tcl])"; exit 0
}

file delete -force $out
hapflow::init $out "hap block"
set cores [hapflow::cores]
set env(PDK) [dict get $::hapspec kit]
set env(HAP_DESIGN) $design
set env(HAP_ROOT) $root

# 1. SDC from spec.tcl
set sdc [hapflow::sdc [file join $out $design.sdc]]

# 2. ORFS, from the netlist to the merged GDS
set env(HAP_LEFS) [inputs lef]
set env(HAP_GDS) [inputs gds]
set env(HAP_NETLIST) [dict get $in netlist]
set env(HAP_SDC) $sdc
set env(HAP_SEED) $seed
set env(HAP_CORNERS) $corners
foreach c $corners {
    set env(HAP_[string toupper $c]_LIBS) [list [dict get $in kitlib_$c] [dict get $in lib_$c]]
}
set flow [hapflow::orfs [file join $root flow config.mk] $design]
set res [dict get $flow results]
set flowlogs [dict get $flow logs]
set gds [dict get $flow gds]
set odb [dict get $flow odb]

# 3. CDL and areas from the routed database; the LVS netlist (fillers are
# not in the CDL: none may hold a device)
set topcdl [file join $out ${design}_top.cdl]
set area [hapflow::cdl $odb [list [dict get $in kitcdl] {*}[inputs cdl]] $topcdl]
set lvs_cdl [hapflow::lvs_netlist $design $topcdl [inputs cdl] [dict get $in kitcdl] \
                 [file join $out ${design}_lvs.cdl] [hapflow::physical $area]]

# 4. parasitics per corner (the corner's rc from spec.tcl), then OpenSTA
file mkdir [file join $out sta]
foreach c $corners {
    hapflow::rcx $odb [dict get $in rcx_$c] [file join $out sta $c.spef] -step rcx_$c
}
set env(HAP_NETLIST) [dict get $flow netlist_out]
set env(HAP_SDC) [dict get $flow sdc]
set env(HAP_LIBDIR) $libdir
set env(HAP_SPEF_DIR) [file join $out sta]
set env(HAP_RESULT) [file join $out sta result.tcl]
hapflow::step sta sta -no_init -no_splash -exit [file join $here sta.tcl]

# 5. kit DRC and LVS of the merged GDS
set drc [hapflow::kit_drc $gds $design [file join $out drc]]
set lvs [hapflow::kit_lvs $gds $lvs_cdl $design [file join $out lvs]]
set drc_rc [dict get $drc rc]
set drc_total [dict get $drc total]
set lvs_rc [dict get $lvs rc]
# where the flow's time goes, from its own logs
set flow_steps [hapflow::flow_times $flowlogs]
set times [hapflow::times]

set summary [dict create \
    design $design cores $cores seed $seed cells $cells views $views libdir $libdir \
    lefs [inputs lef] gdss [inputs gds] cdls [inputs cdl] \
    results $res flowlogs $flowlogs gds $gds sdc $sdc \
    netlist_in [dict get $in netlist] netlist_out [dict get $flow netlist_out] \
    lvs_cdl $lvs_cdl drc_total $drc_total drc_rc $drc_rc lvs_rc $lvs_rc \
    lvs_summary [dict get $lvs summary] \
    rcx_logs [lmap c $corners {list $c [file join $out logs rcx_$c.log]}] \
    sta_log [file join $out logs sta.log] sta [hapflow::slurp $env(HAP_RESULT)] \
    area $area times $times flow_steps $flow_steps]
hapflow::stamp $out $fingerprint $summary
set total 0.0
foreach t [dict values $times] { set total [expr {$total + $t}] }
puts "hap block: total [format %.1f $total] s, DRC errors $drc_total, LVS [expr {$lvs_rc ? "FAIL" : "match"}]"
exit [expr {$drc_rc || $lvs_rc ? 3 : 0}]
