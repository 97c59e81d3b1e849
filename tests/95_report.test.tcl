# The figures README.md reports for hap_c2_1 and the kit-gate C-element are the
# benches' fresh figures, and the bench (sim/) agrees with the Liberty (char/,
# another code path) at the same point: delays A->Z within 5 % or 2 ps, energy
# per Z edge (Liberty internal power, plus C*V^2 of the load on a rise) within
# 10 % or 0.5 fJ, tight enough that a swapped rise/fall or a factor of 2 fails.
source [file join $::t::root sim kitref.tcl]
source [file join $::t::root bench bench.tcl]
namespace eval ::rep {}

# datasheet rows (cells/hap_c2_1/README.md): corner -> design -> {rise fall erise efall ecycle area}
proc ::rep::datasheet {} {
    set f [open [file join $::t::root cells hap_c2_1 README.md]]; set txt [read $f]; close $f
    set rows {}
    foreach l [split $txt \n] {
        if {[regexp {^\| (typ|slow)[^|]*\| (hap_c2_1|kit gates) \| ([0-9.]+) / ([0-9.]+) \| ([0-9.]+) / ([0-9.]+) / ([0-9.]+) \| ([0-9.]+) \|$} \
                 $l -> c d r f er ef ec a]} {
            dict set rows $c $d [list $r $f $er $ef $ec $a]
        }
    }
    dict set rows text $txt
    return $rows
}

# README rows: corner -> design -> {rise fall ecycle area}
proc ::rep::readme {} {
    set f [open [file join $::t::root README.md]]; set txt [read $f]; close $f
    set rows {}
    set corner ""
    foreach l [split $txt \n] {
        if {![regexp {^\| (typ|slow)[^|]*\| (hap_c2_1|kit gates) \| ([0-9.]+) / ([0-9.]+) \| ([0-9.]+) \| ([0-9.]+) \|$} \
                  $l -> c d r f e a]} continue
        dict set rows $c $d [list $r $f $e $a]
    }
    return $rows
}

# |got - want| <= max(rel * |want|, abs); an error says which side and by how much
proc ::rep::gate {what got want rel abs} {
    set lim [expr {max($rel * abs($want), $abs)}]
    if {abs($got - $want) > $lim + 1e-12} {
        error [format "%s: %.6g against %.6g, off by %.3g (limit %.3g)" $what $got $want [expr {$got - $want}] $lim]
    }
    return 1
}

# the gates themselves, just inside and just past each limit, both sides
foreach {got want rel abs ok} {
    1.0499 1.0 0.05 0.002 1   1.0501 1.0 0.05 0.002 0   0.9501 1.0 0.05 0.002 1   0.9499 1.0 0.05 0.002 0
    0.0219 0.020 0.05 0.002 1 0.0221 0.020 0.05 0.002 0 0.0181 0.020 0.05 0.002 1 0.0179 0.020 0.05 0.002 0
    10.99 10.0 0.10 0.5 1     11.01 10.0 0.10 0.5 0     9.01 10.0 0.10 0.5 1      8.99 10.0 0.10 0.5 0
    3.49 3.0 0.10 0.5 1       3.51 3.0 0.10 0.5 0       2.51 3.0 0.10 0.5 1       2.49 3.0 0.10 0.5 0
} {
    if {$ok} {
        ::t::check "report gate: $got against $want (rel $rel, abs $abs) passes" [list ::rep::gate g $got $want $rel $abs]
    } else {
        ::t::must_fail "report gate: $got against $want (rel $rel, abs $abs) fails" \
            [list ::rep::gate g $got $want $rel $abs] "g: *off by*"
    }
}

::t::views
set ::rep::rows [::rep::readme]
set ::rep::ds [::rep::datasheet]
set ::rep::pl [hapsim::spec extracted pre_layout]
set ::rep::slew [lindex [hapsim::spec char slews] 0]
set ::rep::load [hapsim::spec sim load]
set ::rep::pex [dict get [hapsim::cell_paths] pex]

::t::check "report: README has hap_c2_1 and kit-gate rows at typ and slow" {
    foreach c {typ slow} { foreach d {hap_c2_1 {kit gates}} {
        if {![dict exists $::rep::rows $c $d]} { error "no README row $c / $d" }
    } }
    expr 1
}

::t::check "report: README's and the datasheet's hap_c2_1 area is the LEF's" {
    lassign [lef_area [dict get [hapsim::cell_paths] lef] hap_c2_1] w h a
    foreach c {typ slow} {
        ::rep::gate "README area" [lindex [dict get $::rep::rows $c hap_c2_1] 3] $a 0 0.005
        ::rep::gate "datasheet area" [lindex [dict get $::rep::ds $c hap_c2_1] 5] $a 0 0.005
    }
    expr 1
}

foreach corner {typ slow} {
    ::t::check "report: README's $corner figures are the benches' (hap_c2_1 and kit gates)" {
        foreach {d tag nl pl} [list hap_c2_1 pex $::rep::pex $::rep::pl "kit gates" kit_pex kit_pex $::rep::pl] {
            set r [cached_energy $tag $nl $corner $pl 0]
            lassign [dict get $::rep::rows $corner $d] rise fall ecyc
            ::rep::gate "$corner $d A->Z rise (ps)" $rise [expr {1e3*[dict get $r arc_A_rise delay]}] 0 0.5
            ::rep::gate "$corner $d A->Z fall (ps)" $fall [expr {1e3*[dict get $r arc_A_fall delay]}] 0 0.5
            ::rep::gate "$corner $d energy per cycle (fJ)" $ecyc [dict get $r e_cycle] 0 0.05
        }
        expr 1
    }
    ::t::check "report: the datasheet's $corner figures are the benches' (hap_c2_1 and kit gates)" {
        foreach {d tag nl pl} [list hap_c2_1 pex $::rep::pex $::rep::pl "kit gates" kit_pex kit_pex $::rep::pl] {
            if {![dict exists $::rep::ds $corner $d]} { error "no datasheet row $corner / $d" }
            set r [cached_energy $tag $nl $corner $pl 0]
            lassign [dict get $::rep::ds $corner $d] rise fall er ef ec
            ::rep::gate "$corner $d A->Z rise (ps)" $rise [expr {1e3*[dict get $r arc_A_rise delay]}] 0 0.5
            ::rep::gate "$corner $d A->Z fall (ps)" $fall [expr {1e3*[dict get $r arc_A_fall delay]}] 0 0.5
            ::rep::gate "$corner $d energy per rise (fJ)" $er [dict get $r e_rise] 0 0.05
            ::rep::gate "$corner $d energy per fall (fJ)" $ef [dict get $r e_fall] 0 0.05
            ::rep::gate "$corner $d energy per cycle (fJ)" $ec [dict get $r e_cycle] 0 0.05
        }
        expr 1
    }
    ::t::check "report: $corner bench delays and energies agree with the Liberty" {
        set r [cached_energy pex $::rep::pex $corner $::rep::pl 0]
        set lib [file join $::t::root libs.ref hapcel lib [dict get [hapsim::corner $corner] lib]]
        set tree [lib::parse $lib]
        set vdd [dict get [hapsim::corner $corner] vdd]
        foreach pin {A B} {
            foreach {edge kind pkind} {rise cell_rise rise_power fall cell_fall fall_power} {
                set t [bench::lookup [lib::table $tree hap_c2_1 Z $pin $kind] $::rep::slew $::rep::load]
                ::rep::gate "$corner $pin->Z $kind (ns)" [dict get $r arc_${pin}_$edge delay] $t 0.05 0.002
            }
        }
        # energy of the A-completed edges, as the Liberty counts them
        set pr [bench::lookup [lib::table $tree hap_c2_1 Z A rise_power] $::rep::slew $::rep::load]
        set pf [bench::lookup [lib::table $tree hap_c2_1 Z A fall_power] $::rep::slew $::rep::load]
        set cv2 [expr {1e3 * $::rep::load * $vdd * $vdd}]
        ::rep::gate "$corner energy per Z rise (fJ)" [dict get $r e_rise] [expr {1e3*$pr + $cv2}] 0.10 0.5
        ::rep::gate "$corner energy per Z fall (fJ)" [dict get $r e_fall] [expr {1e3*$pf}] 0.10 0.5
    }
}

::t::check "report: the datasheet's Liberty figures are the Liberty's" {
    set txt [dict get $::rep::ds text]
    if {![regexp {pin capacitance A ([0-9.]+) fF, B ([0-9.]+) fF; leakage ([0-9.]+) pW\s+\(slow ([0-9.]+) pW\); A→Z at slew ([0-9.]+) ns, load ([0-9.]+) fF: rise ([0-9.]+) ns, fall ([0-9.]+) ns} \
              $txt -> ca cb lt ls slew load rise fall]} { error "datasheet Liberty line not found" }
    set typ [lib::parse [file join $::t::root libs.ref hapcel lib hapcel_typ_1p20V_25C.lib]]
    set slow [lib::parse [file join $::t::root libs.ref hapcel lib hapcel_slow_1p08V_125C.lib]]
    set cellt [lib::group [lindex [lindex $typ 0] 3] {{cell hap_c2_1}}]
    set cells [lib::group [lindex [lindex $slow 0] 3] {{cell hap_c2_1}}]
    ::rep::gate "leakage typ (pW)" $lt [lib::attr $cellt cell_leakage_power] 0 0.5
    ::rep::gate "leakage slow (pW)" $ls [lib::attr $cells cell_leakage_power] 0 0.5
    foreach {pin c} [list A $ca B $cb] {
        set p [lib::group [lindex [lindex $typ 0] 3] [list {cell hap_c2_1} [list pin $pin]]]
        ::rep::gate "pin $pin capacitance (fF)" $c [expr {1e3*[lib::attr $p capacitance]}] 0 0.05
    }
    foreach {kind v} [list cell_rise $rise cell_fall $fall] {
        set t [bench::lookup [lib::table $typ hap_c2_1 Z A $kind] $slew [expr {$load*1e-3}]]
        ::rep::gate "A->Z $kind at the mid point (ns)" $v $t 0 0.0005
    }
}
