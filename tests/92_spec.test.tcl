# Step 13: spec.tcl is what was used.  The SDC every flow stage and OpenSTA
# read, the derates OpenSTA applied, the limits in the Liberty headers and the
# SDC, and each corner's Liberty and RC extraction are read back from what the
# block run (block/run.tcl, shared with tests/90_block) left behind and
# compared with spec.tcl.
source [file join $::t::root block checks.tcl]
source [file join $::t::root spec.tcl]
set ::env(PDK) ihp-sg13g2
set ::spec_ports {req_in input ack_out output req_out output ack_in input run input}

# --- the gates themselves, on synthetic input ----------------------------------
# an SDC as the spec wants it, then the same with one thing changed
proc ::t::spec_sdc {{map {}}} {
    set text [exec tclsh [file join $::t::root flow sdc.tcl] /dev/stdout]
    set f [file join $::t::build spec_cases [clock clicks].sdc]
    file mkdir [file dirname $f]
    set h [open $f w]; puts $h [string map $map $text]; close $h
    return [::hapblock::read_sdc $f $::spec_ports]
}
set ::spec_s [dict get $::hapspec sdc]
::t::check "spec gate: the SDC flow/sdc.tcl writes matches spec" {
    ::hapblock::sdc_matches_spec [::t::spec_sdc] $::hapspec $::spec_ports
}
::t::check "spec gate: a period just inside half the last digit passes" {
    set p [dict get $::spec_s clock_period]
    ::hapblock::sdc_matches_spec [::t::spec_sdc [list "-period $p" "-period [expr {$p + 0.00004}]"]] $::hapspec $::spec_ports
}
::t::must_fail "spec gate: a period just past half the last digit, above, fails" {
    set p [dict get $::spec_s clock_period]
    ::hapblock::sdc_matches_spec [::t::spec_sdc [list "-period $p" "-period [expr {$p + 0.00006}]"]] $::hapspec $::spec_ports
}
::t::must_fail "spec gate: a period just past half the last digit, below, fails" {
    set p [dict get $::spec_s clock_period]
    ::hapblock::sdc_matches_spec [::t::spec_sdc [list "-period $p" "-period [expr {$p - 0.00006}]"]] $::hapspec $::spec_ports
}
::t::must_fail "spec gate: an input delay missing on one port fails" {
    set f [file join $::t::build spec_cases missing.sdc]
    set h [open $f w]
    puts $h [string map [list {[all_inputs]} {[get_ports {req_in ack_in}]}] [exec tclsh [file join $::t::root flow sdc.tcl] /dev/stdout]]
    close $h
    ::hapblock::sdc_matches_spec [::hapblock::read_sdc $f $::spec_ports] $::hapspec $::spec_ports
}
::t::must_fail "spec gate: a constraint the reader does not know fails" {
    ::t::spec_sdc [list "set_load" "set_false_path -from \[all_inputs\]\nset_load"]
}
::t::must_fail "spec gate: a wrong max_capacitance fails" {
    set c [dict get $::hapspec limits max_capacitance]
    ::hapblock::sdc_matches_spec [::t::spec_sdc [list "set_max_capacitance $c" "set_max_capacitance [expr {$c * 2}]"]] $::hapspec $::spec_ports
}
# relative gate of the measured derate: 1e-4
::t::check "spec gate: a derate within 1e-4 relative passes" {
    ::hapblock::within_rel derate [expr {1.05 * (1 + 0.9e-4)}] 1.05 $::hapblock::derate_tol
}
::t::must_fail "spec gate: a derate 1.1e-4 relative above fails" {
    ::hapblock::within_rel derate [expr {1.05 * (1 + 1.1e-4)}] 1.05 $::hapblock::derate_tol
}
::t::must_fail "spec gate: a derate 1.1e-4 relative below fails" {
    ::hapblock::within_rel derate [expr {1.05 * (1 - 1.1e-4)}] 1.05 $::hapblock::derate_tol
}
::t::must_fail "spec gate: a missing derate measurement fails" {
    ::hapblock::within_rel derate "" 1.05 $::hapblock::derate_tol
}

# --- the corners: the kit's three, each with its own RC (no run needed) -----------
# The kit characterizes its 1.2 V cells at three process corners (the corner's
# name opens its Liberty files' names: typ, slow, fast) and ships three OpenRCX
# rule sets; spec.tcl must name a corner for each and use each rule set once,
# so a missing corner (say fast) cannot pass the checks below unnoticed.
proc ::t::spec_kit_corners {corners} {
    set kitlib [file join $::env(PDK_ROOT) [dict get $::hapspec kit] libs.ref sg13g2_stdcell lib]
    set rcx [file join $::env(PDK_ROOT) [dict get $::hapspec kit] libs.tech librelane openrcx]
    set names [lsort -unique [lmap f [glob -tails -directory $kitlib sg13g2_stdcell_*.lib] {
        regsub {^sg13g2_stdcell_([a-z]+)_.*$} $f {\1}
    }]]
    set rcs [lsort [lmap f [glob -tails -directory $rcx ihp-sg13g2.*.magic.rules] {
        regsub {^ihp-sg13g2\.(\w+)\.magic\.rules$} $f {\1}
    }]]
    set bad {}
    foreach n $names {
        set hit [dict filter $corners script {c cd} { string match sg13g2_stdcell_${n}_* [dict get $cd kitlib] }]
        if {[dict size $hit] != 1} { lappend bad "kit corner $n: spec corners {[dict keys $hit]}" }
    }
    set used [lsort [lmap cd [dict values $corners] { dict get $cd rc }]]
    if {$used ne $rcs} { lappend bad "RC rules used {$used}, the kit's {$rcs} once each" }
    if {[llength $bad]} { error [join $bad {; }] }
    return 1
}
::t::check "spec gate: the spec's corners cover the kit's corners and RC rule sets" {
    ::t::spec_kit_corners [dict get $::hapspec corners]
}
::t::must_fail "spec gate: a spec without the fast corner fails" {
    ::t::spec_kit_corners [dict remove [dict get $::hapspec corners] fast]
} "*kit corner fast*"
::t::must_fail "spec gate: two corners on one RC rule set fails" {
    set cs [dict get $::hapspec corners]
    ::t::spec_kit_corners [dict replace $cs fast [dict replace [dict get $cs fast] rc nom]]
} "*RC rules used*"

# --- Liberty the block reads (no run needed) ------------------------------------
::t::check "spec: Liberty headers carry the spec limits and each corner's PVT" {
    set l [dict get $::hapspec limits]
    dict for {c cd} [dict get $::hapspec corners] {
        set hap [file join $::t::root libs.ref hapcel lib [dict get $cd lib]]
        set kit [file join $::env(PDK_ROOT) [dict get $::hapspec kit] libs.ref sg13g2_stdcell lib [dict get $cd kitlib]]
        foreach f [list $hap $kit] {
            ::hapblock::within_abs "[file tail $f] default_max_transition" \
                [::hapblock::lib_header $f default_max_transition] [dict get $l max_transition] 0
            ::hapblock::within_abs "[file tail $f] default_max_capacitance" \
                [::hapblock::lib_header $f default_max_capacitance] [dict get $l max_capacitance] 0
            ::hapblock::within_abs "[file tail $f] nom_voltage" [::hapblock::lib_header $f nom_voltage] [dict get $cd vdd] 0
            ::hapblock::within_abs "[file tail $f] nom_temperature" [::hapblock::lib_header $f nom_temperature] [dict get $cd temp] 0
        }
    }
    expr 1
}

# --- what the block run used ---------------------------------------------------
::t::check "spec: block run available (block/run.tcl)" {
    set ::spec_blk [::hapblock::ensure_run]
    expr 1
}
if {![info exists ::spec_blk]} { return }
set ::spec_flowlogs [glob -directory [dict get $::spec_blk flowlogs] *.log]
set ::spec_stalog [dict get $::spec_blk sta_log]

::t::check "spec: every SDC the flow stages and OpenSTA read matches spec (sdc, limits)" {
    set read [concat [::hapblock::grep_log $::spec_flowlogs {^read_sdc (\S+)$}] \
                     [::hapblock::grep_log [list $::spec_stalog] {^hap sta: read_sdc (\S+)$}]]
    set files [lsort -unique [join $read]]
    if {[llength $files] < 3} { error "only [llength $files] SDC files read: $files" }
    foreach f $files {
        if {[catch {::hapblock::sdc_matches_spec [::hapblock::read_sdc $f $::spec_ports] $::hapspec $::spec_ports} m]} {
            error "$f: $m"
        }
    }
    # the flow's input is the file flow/sdc.tcl wrote, unchanged
    set src [::hapblock::slurp [dict get $::spec_blk sdc]]
    if {$src ne "[exec tclsh [file join $::t::root flow sdc.tcl] /dev/stdout]\n"} { error "[dict get $::spec_blk sdc] is not what sdc.tcl writes now" }
    expr 1
}

::t::check "spec: OpenSTA applied the spec derates, and they show in the delays" {
    set d [dict get $::hapspec derates]
    set got [lsort [dict keys [dict get $::spec_blk sta corners]]]
    if {$got ne [lsort [dict keys [dict get $::hapspec corners]]]} { error "OpenSTA timed corners {$got}" }
    foreach k {early late} {
        set got [::hapblock::grep_log [list $::spec_stalog] "^hap sta: set_timing_derate -$k (\\S+)\$"]
        if {[llength $got] != 1} { error "$k derate set [llength $got] times" }
        ::hapblock::within_abs "$k derate" [lindex $got 0 0] [dict get $d $k] 0
    }
    dict for {c r} [dict get $::spec_blk sta corners] {
        foreach {kind k} {max late min early} {
            if {[dict get $r $kind pins] ne [dict get $r ${kind}_raw pins]} { error "$c $kind: derated and raw paths differ" }
            ::hapblock::within_rel "$c $kind derate" \
                [expr {[dict get $r $kind internal] / [dict get $r ${kind}_raw internal]}] \
                [dict get $d $k] $::hapblock::derate_tol
        }
    }
    expr 1
}

::t::check "spec: each corner's Liberty in the flow and in OpenSTA, and its RC extraction" {
    set spefs [dict create]
    foreach hit [::hapblock::grep_log [list $::spec_stalog] {^hap sta: read_spef -corner (\S+) (\S+)$}] {
        dict set spefs {*}$hit
    }
    set rules [dict create]
    foreach {c log} [join [dict get $::spec_blk rcx_logs]] {
        foreach hit [::hapblock::grep_log [list $log] {^hap rcx: rules (\S+) spef (\S+)$}] {
            lassign $hit r s; dict set rules $s $r
        }
    }
    set corners [dict get $::hapspec corners]
    foreach {who logs prefix} [list flow $::spec_flowlogs {^} sta [list $::spec_stalog] {^hap sta: }] {
        set read [dict create]
        foreach hit [::hapblock::grep_log $logs "${prefix}read_liberty -corner (\\S+) (\\S+)\$"] {
            lassign $hit c f; dict set read $c [file tail $f] 1
        }
        if {[lsort [dict keys $read]] ne [lsort [dict keys $corners]]} { error "$who corners [dict keys $read]" }
        dict for {c cd} $corners {
            set want [lsort [list [dict get $cd lib] [dict get $cd kitlib]]]
            if {[lsort [dict keys [dict get $read $c]]] ne $want} { error "$who $c read [dict keys [dict get $read $c]], want $want" }
        }
    }
    dict for {c cd} $corners {
        if {![dict exists $spefs $c]} { error "OpenSTA read no parasitics for $c" }
        set s [dict get $spefs $c]
        if {![dict exists $rules $s]} { error "$s was not written by an extraction" }
        set want "ihp-sg13g2.[dict get $cd rc].magic.rules"
        if {[file tail [dict get $rules $s]] ne $want} { error "$c extracted with [dict get $rules $s], want $want" }
    }
    expr 1
}
