# The micropipeline control wrappers: what each rival is made of, and its
# structural netlist, derived from the catalogue (tcl/hap/catalogue.tcl) and
# the definitions below.  Plain Tcl, read by wrapper/run.tcl, by Magic's
# hap::wrapper and by the tests.
#
# A stage turns the events on its N control inputs (every Cin and every
# acknowledge, all moving the same way in one event) into a latch pulse GC
# that clocks M data flops and the flop making Cout ("Fast two-phase
# micropipeline control wrapper for standard cell implementation", Reese,
# Thornton, Traver 2004: Fig. 1 and Fig. 2).
#
#   A   a tree of hap_c2_1 over the N inputs; hap_pgen_1 makes GC from the
#       tree's output (its A) and Cout (its B: its inner chain is the loopback
#       delay); Cout's flop takes the tree's output (D) on GC.  Fig. 1.
#   B   A with every C-element built from kit gates (the catalogue's c2 kit
#       neighbour: two sg13g2_a21oi_1 and two sg13g2_inv_1 with feedback);
#       everything else as A, so only the C-element differs.
#   C   hap_arrdet4_1 over the N inputs, its select S being Cout through
#       hap_dly2_1 (the letter's non-inverting delay in the select path);
#       Cout's flop toggles (D = its Q_N) on GC.  Fig. 2.
#   K1  Fig. 1 from kit cells only: B's kit-gate C-elements, and the pulse
#       maker's kit neighbour (sg13g2_xor2_1, sg13g2_dlygate4sd3_1 in the
#       loopback).
#   K2  Fig. 2 from kit cells only: the arrival detector's kit neighbour
#       (sg13g2_and4_1, sg13g2_nor4_1, sg13g2_mux2_1) and the delay element's
#       (sg13g2_dlygate4sd3_1).
#
# A role (tree C-element, pulse maker, detector, select delay) is filled by a
# catalogue cell or by that cell's kit neighbour, the catalogue's `kit` net:
# no cell of a rival is named twice.
#
# Sizes.  The C-element tree is balanced: inputs are paired level by level, an
# odd one passes up.  The detector takes four inputs: N < 4 repeats inputs
# (A B A B for two: AND and NOR of a repeated input are those of the inputs);
# N > 4 uses one detector a group of four (the last group padded the same
# way), all on the select, and one more detector over their outputs with S
# tied low (sg13g2_tielo), an AND: each group's output is high from its
# arrival until the select moves, so the AND rises at the last group's.
# GC drives the M data flops' and Cout's flop's clocks; past spec `wrapper
# gc_direct_max` clocks one kit buffer (spec gc_buffers, by the clock count)
# drives them, in every kind alike.
namespace eval hapw {
    variable here [file dirname [file normalize [info script]]]
    variable root [file dirname $here]
    variable flop sg13g2_dfrbp_1
    # kind -> {roles: role -> catalogue cell, with `kit` for its kit neighbour; figure}
    variable kinds {
        A  {fig 1 roles {celem {hap_c2_1} pulse {hap_pgen_1}}
            doc "hap_c2_1 tree + hap_pgen_1 (XOR loopback) + Cout flop"}
        B  {fig 1 roles {celem {hap_c2_1 kit} pulse {hap_pgen_1}}
            doc "kit-gate C-element tree (2 a21oi_1 + 2 inv_1 each) + hap_pgen_1 + Cout flop"}
        C  {fig 2 roles {detect {hap_arrdet4_1} delay {hap_dly2_1}}
            doc "hap_arrdet4_1 arrival detector, select through hap_dly2_1, toggling Cout flop"}
        K1 {fig 1 roles {celem {hap_c2_1 kit} pulse {hap_pgen_1 kit}}
            doc "kit cells only: kit-gate C-element tree + xor2_1 + dlygate4sd3_1 loopback"}
        K2 {fig 2 roles {detect {hap_arrdet4_1 kit} delay {hap_dly2_1 kit}}
            doc "kit cells only: and4_1 + nor4_1 + mux2_1 detector, dlygate4sd3_1 select delay"}
    }
}
source [file join $hapw::root spec.tcl]
source [file join $hapw::root tcl hap logic.tcl]

proc hapw::spec {key} { return [dict get $::hapspec wrapper $key] }
proc hapw::kinds {} { return [spec kinds] }
proc hapw::design {kind ctl data} { return hapw_[string tolower $kind]_${ctl}x$data }

# check KIND CTL DATA CORNER: the wrapper offered, or an error naming what is.
proc hapw::check {kind ctl data corner} {
    variable kinds
    if {![dict exists $kinds $kind] || $kind ni [spec kinds]} {
        error "hap::wrapper: unknown wrapper '$kind' (offered: [join [spec kinds] {, }])"
    }
    foreach {what key v} [list ctl ctl $ctl data data $data corner corners $corner] {
        if {$v ni [spec $key]} {
            error "hap::wrapper: -$what '$v' is not offered (offered: [join [spec $key] {, }])"
        }
    }
    return 1
}

# parse CMD DEFAULTS ARGV: ARGV's -name value pairs over DEFAULTS (a dict
# name -> default); an unknown option or a missing value is an error naming
# the command and what it takes.
proc hapw::parse {cmd defaults argv} {
    set o $defaults
    if {[llength $argv] % 2} { error "$cmd: option '[lindex $argv end]' needs a value" }
    foreach {k v} $argv {
        set n [string range $k 1 end]
        if {[string index $k 0] ne "-" || ![dict exists $o $n]} {
            error "$cmd: unknown option '$k' (expected [join [lmap x [dict keys $o] {string cat -$x}] {, }])"
        }
        dict set o $n $v
    }
    return $o
}
# options ARGS: the command's options as a dict ctl data corner (+ extras
# allowed by EXTRA, a dict option -> default); an unknown option, a missing
# value or a bad size is an error naming what is offered.
proc hapw::options {kind argv {extra {}}} {
    set o [parse hap::wrapper [dict merge [dict create ctl 4 data 16 corner typ] $extra] $argv]
    check $kind [dict get $o ctl] [dict get $o data] [dict get $o corner]
    return $o
}

# ---------------------------------------------------------------- netlist
# A netlist under construction: instances {name cell pins} in order.
proc hapw::inst {var name cell pins} {
    upvar 1 $var insts
    lappend insts [list $name $cell $pins]
}
# role_inst VAR PREFIX ROLE CONN: one instance of a role, CONN a dict cell
# pin -> net: the catalogue cell itself, or its kit neighbour's net with its
# inner nodes named PREFIX_<node>.
proc hapw::role_inst {var prefix role conn} {
    upvar 1 $var insts
    lassign $role cell kit
    if {$kit eq ""} {
        inst insts $prefix $cell $conn
        return
    }
    set info [hap::cell_info $cell]
    set ports [dict get $info pins]
    foreach {i kcell kpins} [dict get $info kitref net] {
        set pins {}
        foreach {p node} $kpins {
            dict set pins $p [expr {$node in $ports ? [dict get $conn $node] : "${prefix}_$node"}]
        }
        inst insts ${prefix}_[string tolower [string range $i 1 end]] $kcell $pins
    }
}
# celem_tree VAR ROLE NETS: the balanced tree over NETS; returns its output net.
proc hapw::celem_tree {var role nets} {
    upvar 1 $var insts
    set level 0
    while {[llength $nets] > 1} {
        set next {}
        set k 0
        foreach {a b} $nets {
            if {$b eq ""} { lappend next $a; continue }
            set z [expr {[llength $nets] == 2 ? "c" : "t${level}_$k"}]
            role_inst insts u_c${level}_$k $role [dict create A $a B $b Z $z]
            lappend next $z
            incr k
        }
        set nets $next
        incr level
    }
    return [lindex $nets 0]
}
# four NETS: NETS padded to four by repeating them in order.
proc hapw::four {nets} {
    set out $nets
    for {set i 0} {[llength $out] < 4} {incr i} { lappend out [lindex $nets $i] }
    return $out
}
# detector VAR ROLE NETS S: the arrival detection over NETS; returns its output net.
proc hapw::detector {var role nets s} {
    upvar 1 $var insts
    if {[llength $nets] <= 4} {
        lassign [four $nets] a b c d
        role_inst insts u_det $role [dict create A $a B $b C $c D $d S $s Z gc_d]
        return gc_d
    }
    set outs {}
    set g 0
    foreach {a b c d} $nets {
        lassign [four [lsearch -all -inline -not [list $a $b $c $d] {}]] a b c d
        role_inst insts u_det$g $role [dict create A $a B $b C $c D $d S $s Z arr$g]
        lappend outs arr$g
        incr g
    }
    if {[llength $outs] > 4} { error "hapw: more than 16 control inputs need a third detector level" }
    inst insts u_tie sg13g2_tielo {L_LO s_and}
    lassign [four $outs] a b c d
    role_inst insts u_det_and $role [dict create A $a B $b C $c D $d S s_and Z gc_d]
    return gc_d
}

# structure KIND CTL DATA: dict ports {name dir ..} insts {{name cell pins} ..}
proc hapw::structure {kind ctl data} {
    variable kinds; variable flop
    set roles [dict get $kinds $kind roles]
    set cins [lmap i [lseq $ctl] {string cat cin $i}]
    set ports {}
    foreach p $cins { lappend ports $p input }
    for {set i 0} {$i < $data} {incr i} { lappend ports din$i input }
    lappend ports rst_n input
    for {set i 0} {$i < $data} {incr i} { lappend ports dout$i output }
    lappend ports cout output
    set insts {}
    # GC: from the pulse maker straight to the clocks, or through the buffer
    set clocks [expr {$data + 1}]
    set gc [expr {$clocks > [spec gc_direct_max] ? "gc_pre" : "gc"}]
    if {[dict exists $roles celem]} {
        set c [celem_tree insts [dict get $roles celem] $cins]
        role_inst insts u_pulse [dict get $roles pulse] [dict create A $c B cout Z $gc]
        set cout_d $c
        set qn {}
    } else {
        role_inst insts u_sel [dict get $roles delay] [dict create A cout X ph]
        set d [detector insts [dict get $roles detect] $cins ph]
        # the detector's output is GC: rename its net
        set insts [lmap i $insts {
            lassign $i n cell pins
            list $n $cell [dict map {p net} $pins { expr {$net eq $d ? $gc : $net} }]
        }]
        set cout_d cout_n
        set qn cout_n
    }
    if {$gc eq "gc_pre"} { inst insts u_gcbuf [gc_buffer $clocks] {A gc_pre X gc} }
    inst insts u_cout $flop [dict create D $cout_d CLK gc RESET_B rst_n Q cout Q_N $qn]
    for {set i 0} {$i < $data} {incr i} {
        inst insts u_d$i $flop [dict create D din$i CLK gc RESET_B rst_n Q dout$i Q_N {}]
    }
    return [dict create ports $ports insts $insts]
}
# gc_buffer CLOCKS: the kit buffer the GC policy gives for CLOCKS flop clocks.
proc hapw::gc_buffer {clocks} {
    foreach {most cell} [spec gc_buffers] { if {$clocks <= $most} { return $cell } }
    error "hapw: no GC buffer in spec wrapper gc_buffers takes $clocks clocks"
}
proc hapw::lseq {n} { set l {}; for {set i 0} {$i < $n} {incr i} { lappend l $i }; return $l }

# verilog KIND CTL DATA: the structural netlist ORFS places as it is.
proc hapw::verilog {kind ctl data} {
    variable kinds
    set s [structure $kind $ctl $data]
    set name [design $kind $ctl $data]
    set ports [dict get $s ports]
    set t "// $name: wrapper $kind ([dict get $kinds $kind doc]), $ctl control inputs, $data data flops.\n"
    append t "// Written by wrapper/wrapper.tcl from the catalogue and the wrapper's definition.\n"
    append t "module $name ([join [dict keys $ports] {, }]);\n"
    dict for {p dir} $ports { append t "  $dir $p;\n" }
    set nets {}
    foreach i [dict get $s insts] {
        foreach net [dict values [lindex $i 2]] {
            if {$net ne "" && ![dict exists $ports $net]} { dict set nets $net 1 }
        }
    }
    foreach n [lsort [dict keys $nets]] { append t "  wire $n;\n" }
    foreach i [dict get $s insts] {
        lassign $i n cell pins
        # an open pin is left out, as the flow writes it back
        set c [lmap {p net} $pins { if {$net eq ""} continue; string cat ".$p\($net\)" }]
        append t "  $cell $n ([join $c {, }]);\n"
    }
    append t "endmodule\n"
    return $t
}

# The catalogue cells a wrapper uses (their LEF, GDS and CDL go to the flow).
proc hapw::hap_cells {kind ctl data} {
    set s [structure $kind $ctl $data]
    return [lsort -unique [lmap i [dict get $s insts] {
        expr {[string match hap_* [lindex $i 1]] ? [lindex $i 1] : [continue]}}]]
}
