# The catalogue's figure targets (spec.tcl `targets`), read from the committed
# typ Liberty (and the kit's for the kit cell compared with):
#   drive_slope    a drive-2 cell's delay grows with load at most 0.55x as fast
#                  as its drive-1 sibling's, on every arc and edge
#   delay_element  hap_dly2_1's delay at the kit's second slew and load index is
#                  at least sg13g2_dlygate4sd3_1's there, for both edges, in less
#                  area and less internal energy per transition
source [file join $::t::root bench bench.tcl]   ;# bench::lookup (and the Liberty reader)

namespace eval ::t80 {
    variable typ [file join $::t::root libs.ref hapcel lib [dict get $::hapspec corners typ lib]]
    variable kit [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
                      [dict get $::hapspec corners typ kitlib]]
}

# the gates: a figure at most / at least its limit
proc ::t80::at_most {name v limit} {
    if {$v > $limit} { error [format "%s: %.6g is above its limit %.6g" $name $v $limit] }
    return 1
}
proc ::t80::at_least {name v limit} {
    if {$v < $limit} { error [format "%s: %.6g is below its limit %.6g" $name $v $limit] }
    return 1
}
if {[::t::once]} {
    foreach {gate v lim want} {
        at_most 0.55000055 0.55 fail  at_most 0.54999945 0.55 pass
        at_least 0.4635995 0.4636 fail  at_least 0.4636005 0.4636 pass
    } {
        set script [list ::t80::$gate synthetic $v $lim]
        if {$want eq "pass"} {
            ::t::check "targets gate: $gate passes $v against $lim" $script
        } else {
            ::t::must_fail "targets gate: $gate fails $v against $lim" $script "synthetic:*"
        }
    }
}

# delay growth per pF of an arc's table at the second slew index, over the
# cell's own load index (second to last point)
proc ::t80::slope {tab} {
    set l [dict get $tab index_2]
    set row [lindex [dict get $tab values] 1]
    return [expr {([lindex $row end] - [lindex $row 1]) / ([lindex $l end] - [lindex $l 1])}]
}
proc ::t80::area {tree cell} {
    foreach it [lindex $tree 0 3] {
        if {[lindex $it 0] eq "group" && [lindex $it 1] eq "cell" && [lindex $it 2] eq $cell} {
            return [lib::attr [lindex $it 3] area]
        }
    }
    error "no cell $cell"
}

set t80_tree ""
dict for {cell t} [dict get $::hapspec targets drive_slope] {
    if {$cell ni [::t::cells]} continue
    set of [dict get $t of]
    ::t::check "$cell targets: delay grows with load at most [dict get $t max]x as fast as $of's (typ)" {
        if {$::t80_tree eq ""} { set ::t80_tree [lib::parse $::t80::typ] }
        set info [hap::cell_info $cell]
        set n 0
        foreach a [hap::arcs [dict get $info family]] {
            set pin [dict get $a pin]; set dir [dict get $a out]
            set mine [::t80::slope [lib::table $::t80_tree $cell [dict get $info output] $pin cell_$dir]]
            set ref  [::t80::slope [lib::table $::t80_tree $of [dict get $info output] $pin cell_$dir]]
            ::t80::at_most "$cell $pin->[dict get $info output] $dir slope / $of's" \
                [expr {$mine / $ref}] [dict get $t max]
            incr n
        }
        expr {$n > 0}
    }
}
dict for {cell t} [dict get $::hapspec targets delay_element] {
    if {$cell ni [::t::cells]} continue
    set kc [dict get $t kit]
    ::t::check "$cell targets: delay at least $kc's, area and energy per transition less (typ)" {
        if {$::t80_tree eq ""} { set ::t80_tree [lib::parse $::t80::typ] }
        set ktree [lib::parse $::t80::kit]
        set info [hap::cell_info $cell]
        set o [dict get $info output]
        set in [lindex [dict get $info inputs] 0]
        set s [dict get $t slew]; set l [dict get $t load]
        foreach dir {rise fall} {
            set mine [bench::lookup [lib::table $::t80_tree $cell $o $in cell_$dir] $s $l]
            set ref  [bench::lookup [lib::table $ktree $kc X A cell_$dir] $s $l]
            ::t80::at_least "$cell cell_$dir at ($s ns, $l pF) vs $kc" $mine $ref
            set mine [bench::lookup [lib::table $::t80_tree $cell $o $in ${dir}_power] $s $l]
            set ref  [bench::lookup [lib::table $ktree $kc X A ${dir}_power] $s $l]
            ::t80::at_most "$cell ${dir}_power at ($s ns, $l pF) vs $kc" $mine $ref
        }
        ::t80::at_most "$cell area vs $kc" [::t80::area $::t80_tree $cell] [expr {[::t80::area $ktree $kc] - 1e-6}]
    }
}
