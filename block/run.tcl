#!/usr/bin/env tclsh
# Places, routes and signs off the hap_fifo block (block/hap_fifo.v):
#   tclsh block/run.tcl ?-views DIR? ?-libdir DIR? ?-netlist FILE? ?-out DIR? ?-force 1?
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
foreach f [lsort [glob -directory $here *.tcl config.mk]] { dict set in script_[file tail $f] $f }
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
proc slurp {f} { set h [open $f]; set d [read $h]; close $h; return $d }
proc inputs {kind} {
    global in cells
    lmap cell $cells { dict get $in ${kind}_$cell }
}
# The block shows every cell of the catalogue, and no hap cell besides.
set used [lsort -unique [regexp -all -inline {\mhap_\w+(?=\s+\w+\s*\()} \
    [regsub -all {//[^\n]*} [slurp [dict get $in netlist]] {}]]]
set unused [lmap cell $cells { if {$cell in $used} continue; set cell }]
set unknown [lmap cell $used { if {$cell in $cells} continue; set cell }]
if {[llength $unused] || [llength $unknown]} {
    puts stderr "hap block: [dict get $in netlist] must use every catalogue cell:\
        missing {$unused}, not in the catalogue {$unknown}"
    exit 2
}
set fingerprint {}
foreach f [lsort [concat [dict values $in] [glob -directory $here *] [file join $root spec.tcl] \
                      [glob -directory [file join $root tcl hap] catalogue.tcl logic.tcl]]] {
    lappend fingerprint [list $f [file size $f] [file mtime $f]]
}
set summary_file [file join $out summary.tcl]
set stamp_file [file join $out inputs.txt]
if {![dict get $opt force] && [file exists $summary_file] && [file exists $stamp_file]} {
    set h [open $stamp_file]; set old [read -nonewline $h]; close $h
    if {$old eq $fingerprint} { puts "hap block: up to date ($summary_file)"; exit 0 }
}

file delete -force $out
file mkdir [file join $out logs]
# cores: nproc capped at 4 (global placement slows sharply above that)
if {[catch {exec nproc} ncpu]} { set ncpu 1 }
set cores [expr {min($ncpu, 4)}]
set times [dict create]

# step NAME CMD..: runs CMD in OUT, output to OUT/logs/NAME.log, timed.
# -ok CODES accepts those exit codes (a verdict, not a crash).
proc step {name args} {
    global out times
    set ok {0}
    if {[lindex $args 0] eq "-ok"} { set ok [lindex $args 1]; set args [lrange $args 2 end] }
    set log [file join $out logs $name.log]
    set t0 [clock milliseconds]
    set cwd [pwd]; cd $out
    set rc [catch {exec {*}$args >& $log} err opts]
    cd $cwd
    set code 0
    if {$rc} {
        set ec [dict get $opts -errorcode]
        set code [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    dict set times $name [format %.1f [expr {([clock milliseconds] - $t0) / 1000.0}]]
    puts "hap block: $name [dict get $times $name] s (exit $code)"; flush stdout
    if {$code ni $ok} {
        set h [open $log]; set txt [read $h]; close $h
        set errs [join [lrange [regexp -all -inline -line {^.*(?:ERROR|Error).*$} $txt] 0 19] \n]
        error "step $name failed (exit $code, see $log):\n$errs\n...\n[string range $txt end-1500 end]"
    }
    return $code
}
set env(PDK) [dict get $::hapspec kit]
set env(HAP_DESIGN) $design
set env(HAP_ROOT) $root
set env(HAP_BLOCK_DIR) $here

# 1. SDC from spec.tcl
set sdc [file join $out $design.sdc]
step sdc tclsh [file join $here sdc.tcl] $sdc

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
set work [file join $out flow]
# The flow is a make run of its own: nothing of a calling make (its jobserver,
# -j, level) may leak into it (ORFS misses rules under another make's flags).
foreach v {MAKEFLAGS MFLAGS MAKELEVEL MAKEOVERRIDES MAKE_TERMOUT MAKE_TERMERR} { unset -nocomplain env($v) }
step flow make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$work FLOW_VARIANT=base \
    NUM_CORES=$cores finish
set res [file join $work results ihp-sg13g2 $design base]
set flowlogs [file join $work logs ihp-sg13g2 $design base]
set gds [file join $res 6_final.gds]

# 3. CDL and areas from the routed database
set env(HAP_ODB) [file join $res 6_final.odb]
set env(HAP_CDL_MASTERS) [list [dict get $in kitcdl] {*}[inputs cdl]]
set env(HAP_CDL) [file join $out ${design}_top.cdl]
set env(HAP_AREA) [file join $out area.tcl]
step post openroad -no_init -no_splash -threads 1 -exit [file join $here post.tcl]
set area [slurp $env(HAP_AREA)]
# fillers are not in the CDL: none may hold a device
set kitcdl_text [slurp [dict get $in kitcdl]]
dict for {m d} [dict get $area cells] {
    if {![dict get $d physical]} continue
    if {![regexp "\\.SUBCKT $m \[^\\n\]*\\n(.*?)\\.ENDS" $kitcdl_text -> body]} {
        error "physical-only cell $m has no subcircuit in the kit CDL"
    }
    if {[regexp -line {^\s*[MXmx]} $body]} {
        error "physical-only cell $m holds devices: it must be written into the CDL"
    }
}
set lvs_cdl [file join $out ${design}_lvs.cdl]
set h [open $lvs_cdl w]
puts $h [slurp $env(HAP_CDL)]
foreach f [inputs cdl] { puts $h [slurp $f] }
puts $h $kitcdl_text
close $h

# 4. parasitics per corner (the corner's rc from spec.tcl), then OpenSTA
file mkdir [file join $out sta]
foreach c $corners {
    set env(HAP_RCX_RULES) [dict get $in rcx_$c]
    set env(HAP_SPEF) [file join $out sta $c.spef]
    step rcx_$c openroad -no_init -no_splash -threads 1 -exit [file join $here rcx.tcl]
}
set env(HAP_NETLIST) [file join $res 6_final.v]
set env(HAP_SDC) [file join $res 6_final.sdc]
set env(HAP_LIBDIR) $libdir
set env(HAP_SPEF_DIR) [file join $out sta]
set env(HAP_RESULT) [file join $out sta result.tcl]
step sta sta -no_init -no_splash -exit [file join $here sta.tcl]

# 5. kit DRC and LVS of the merged GDS
set drc_rc [step drc -ok {0 1} $env(PYTHON_EXE) [dict get $in drc] $gds $design [file join $out drc]]
set lvs_rc [step lvs -ok {0 1} $env(PYTHON_EXE) [file join $root scripts kit_lvs.py] --deep $gds $lvs_cdl $design [file join $out lvs]]
regexp -line {^total (\d+)} [slurp [file join $out drc drc_summary.txt]] -> drc_total

# where the flow's time goes, from its own logs
set flow_steps [dict create]
foreach f [lsort [glob -directory $flowlogs *.log]] {
    if {[regexp {Elapsed time: (?:(\d+):)?(\d+):([\d.]+)} [slurp $f] -> hh mm ss]} {
        if {$hh eq ""} { set hh 0 }
        dict set flow_steps [file rootname [file tail $f]] [format %.1f [expr {$hh*3600 + $mm*60 + $ss}]]
    }
}

set summary [dict create \
    design $design cores $cores seed $seed cells $cells views $views libdir $libdir \
    lefs [inputs lef] gdss [inputs gds] cdls [inputs cdl] \
    results $res flowlogs $flowlogs gds $gds sdc $sdc \
    netlist_in [dict get $in netlist] netlist_out [file join $res 6_final.v] \
    lvs_cdl $lvs_cdl drc_total $drc_total drc_rc $drc_rc lvs_rc $lvs_rc \
    lvs_summary [file join $out lvs lvs_summary.txt] \
    rcx_logs [lmap c $corners {list $c [file join $out logs rcx_$c.log]}] \
    sta_log [file join $out logs sta.log] sta [slurp $env(HAP_RESULT)] \
    area $area times $times flow_steps $flow_steps]
set h [open $summary_file w]; puts $h $summary; close $h
set h [open $stamp_file w]; puts -nonewline $h $fingerprint; close $h
set total 0.0
foreach t [dict values $times] { set total [expr {$total + $t}] }
puts "hap block: total [format %.1f $total] s, DRC errors $drc_total, LVS [expr {$lvs_rc ? "FAIL" : "match"}]"
exit [expr {$drc_rc || $lvs_rc ? 3 : 0}]
