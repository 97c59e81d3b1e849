# Step 2: the generator and its views.  hap_c2_1 is drawn by hap::cell from the
# kit's device generators, its views written by hap::views; bad input is a
# clear error; two runs give the same bytes.

# Run Tcl inside Magic (PDK as given) in a fresh folder; returns the RESULT/ERROR line.
proc ::t::magic_eval {dir pdk script} {
    file mkdir $dir
    set cwd [pwd]; cd $dir
    set env_pdk $::env(PDK)
    set ::env(PDK) $pdk
    set ::env(HAP_EVAL) $script
    catch {exec magic -dnull -noconsole -rcfile $::t::root/hapcel.magicrc \
               $::t::root/scripts/magic_eval.tcl 2>@1} out
    set ::env(PDK) $env_pdk
    cd $cwd
    foreach l [split $out \n] {
        if {[regexp {^(RESULT|ERROR): (.*)$} $l -> kind msg]} { return [list $kind $msg] }
    }
    return [list NONE [string range $out end-500 end]]
}

set ::env(PDK) ihp-sg13g2
set V $::t::build/views/hap_c2_1

::t::check "views: make views writes gds, lef, cdl, pex.spice" {
    ::t::run make views
    foreach ext {mag gds lef cdl pex.spice} {
        if {![file size $V/hap_c2_1.$ext]} { error "missing hap_c2_1.$ext" }
    }
    expr 1
}

::t::check "views: Magic's own DRC reports zero errors" {
    set f [open $V/hap_c2_1.magic_drc.txt]; set txt [read $f]; close $f
    if {![regexp {magic drc errors: (\d+)} $txt -> n]} { error "no count in report" }
    if {$n != 0} { error "magic DRC: $txt" }
    expr 1
}

::t::check "views: width is a whole number of sites, cell is one row high" {
    set f [open $V/hap_c2_1.lef]; set lef [read $f]; close $f
    regexp {SIZE ([0-9.]+) BY ([0-9.]+)} $lef -> w h
    set sites [expr {$w / 0.48}]
    if {abs($sites - round($sites)) > 1e-6} { error "width $w is not whole sites" }
    if {abs($h - 3.78) > 1e-6} { error "height $h" }
    expr 1
}

::t::check "views: extraction is a .subckt with the ports, 12 kit devices, parasitic caps" {
    set f [open $V/hap_c2_1.pex.spice]; set sp [read $f]; close $f
    if {![regexp -line {^\.subckt hap_c2_1 Z A B VDD VSS$} $sp]} { error "subckt line" }
    set n [regexp -all -line {^X\d+ .* sg13_lv_[np]mos .*as=.*ps=.*w=} $sp]
    set c [regexp -all -line {^C\d+ } $sp]
    if {$n != 12} { error "$n devices" }
    if {$c < 10} { error "only $c capacitors" }
    expr 1
}

::t::check "views: two runs give identical .mag and GDS bytes (and LEF, extraction)" {
    foreach run {det1 det2} {
        set r [::t::magic_eval $::t::build/$run ihp-sg13g2 {hap::cell c2 -drive 1; hap::views hap_c2_1}]
        if {[lindex $r 0] ne "RESULT"} { error "$run: $r" }
    }
    foreach ext {mag gds lef pex.spice} {
        set a [file join $::t::build det1 hap_c2_1.$ext]
        set b [file join $::t::build det2 hap_c2_1.$ext]
        if {[catch {exec cmp $a $b}]} { error "$ext differs between runs" }
    }
    expr 1
}

::t::check "views: an unknown cell family is a clear error" {
    lassign [::t::magic_eval $::t::build/bad ihp-sg13g2 {hap::cell c9 -drive 1}] kind msg
    expr {$kind eq "ERROR" && [string match "*unknown cell family 'c9'*offered: c2*" $msg]}
}

::t::check "views: a drive not offered is a clear error" {
    lassign [::t::magic_eval $::t::build/bad ihp-sg13g2 {hap::cell c2 -drive 3}] kind msg
    expr {$kind eq "ERROR" && [string match "*no drive '3'*offered: 1*" $msg]}
}

::t::check "views: a bad option is a clear error" {
    lassign [::t::magic_eval $::t::build/bad ihp-sg13g2 {hap::cell c2 -strength 1}] kind msg
    expr {$kind eq "ERROR" && [string match "*unknown option '-strength'*" $msg]}
}

::t::check "views: another kit is reported as nokit" {
    lassign [::t::magic_eval $::t::build/bad sky130A {hap::cell c2 -drive 1}] kind msg
    expr {$kind eq "ERROR" && [string match "nokit:*" $msg]}
}

::t::check "views: hap::views without a drawn cell is a clear error" {
    lassign [::t::magic_eval $::t::build/bad_empty ihp-sg13g2 {hap::views hap_c2_1}] kind msg
    expr {$kind eq "ERROR" && [string match "*no hap_c2_1.mag*" $msg]}
}
