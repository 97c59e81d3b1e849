# c2: symmetric 2-input Muller C-element (hap_c2_<drive>).
#
# Circuit (cells/hap_c2_1/hap_c2_1.cdl): a static "mirror majority" core
#   zb = NOT(A.B + Z.(A+B)),  Z = NOT zb
# so state is held by full-strength stacks, not by a ratioed keeper that every
# input edge would have to fight.  Pull-down, left to right on one strip of
# diffusion (the pull-up is the same with p devices, so every gate is one
# vertical poly column):
#
#   x |A1| VSS |B1| x |Zg| zb |B2| y |A2| VSS  |zbg| Z
#      c1       c2     c3     c4     c5        c6
#
# x appears twice (an Euler path of the network needs it); y needs no contact.
# Metal1 only, in five horizontal tracks between the n and p strips:
#   T1 x (n side); zb (n side) on to the inverter's gate      T2 B
#   T3 Z, fed back to Zg                                      T4 A
#   T5 x (p side); zb (p side) on to the inverter's gate
# zb's n and p halves never meet in Metal1: a strap there would wall off the
# tracks that cross it.  They meet through the inverter's gate column c6,
# contacted on T2 and on T4 with Z passing between on T3.
#
# Sizing: the core only drives the inverter's gate; n 0.50, p 0.80 (two in
# series each way) keeps it small yet lets zb rise through its p stack about
# as fast as it falls.  The inverter's n matches the kit's drive-1 inverter
# (0.74); its p is 0.96, the most that keeps the T4 gate contact 0.14 from it
# (Cnt.e) in a 3.78 um row with three tracks between the inverter's strips.

namespace eval hap {
    variable c2_sizes {
        1 {wn 0.50 wp 0.80 wn_out 0.74 wp_out 0.96 sites 8}
    }
}

proc hap::gen_c2 {name drive} {
    variable row
    variable nfet
    variable pfet
    variable c2_sizes
    dict with c2_sizes $drive {}
    set site [dict get $row site]
    set h    [dict get $row height]
    set W    [expr {$sites * $site}]

    # --- fresh cell -------------------------------------------------------
    # gencell needs an edit cell and a box
    fresh_cell $name

    # --- vertical plan (microns) -----------------------------------------
    # gates keep 0.33 from the taps' implant edge (pSD.j + pSD.c1, pSD.i + pSD.d1)
    set yn   0.48                          ;# n diffusion bottom
    set ynt  [expr {$yn + $wn}]            ;# n core top
    set ynto [expr {$yn + $wn_out}]        ;# n inverter top
    set ypt  3.30                          ;# p diffusion top
    set ypb  [expr {$ypt - $wp}]           ;# p core bottom
    set ypbo [expr {$ypt - $wp_out}]       ;# p inverter bottom
    # Metal1 tracks (centres), 0.34 pitch: 0.16 wide, 0.18 apart.  Gate
    # contacts sit on T2-T4 and keep 0.14 from any diffusion (Cnt.e); T1 and T5
    # carry only wires and may run over diffusion, so the rail nodes' contacts
    # are kept short, at the rail side, for T1/T5 to pass.
    set T2 [expr {$ynto + 0.14 + 0.08}]
    set T1 [expr {$T2 - 0.34}]; set T3 [expr {$T2 + 0.34}]
    set T4 [expr {$T3 + 0.34}]; set T5 [expr {$T4 + 0.34}]
    set cn [expr {$yn + 0.07}]             ;# contact bars keep 0.07 inside diffusion
    set cnt [expr {$ynt - 0.07}]
    set cp  [expr {$ypb + 0.07}]
    set cpt [expr {$ypt - 0.07}]
    set crn [expr {$cn + 0.16}]            ;# short rail contacts: one cut high
    set crp [expr {$cpt - 0.16}]
    if {$T4 + 0.08 + 0.14 > min($ypb, $ypbo) + 1e-6 || $T2 - 0.22 < $ynt - 1e-6} {
        error "c2: the gate contacts on T2/T4 crowd the diffusion"
    }
    if {$crn + 0.18 > $T1 - 0.08 + 1e-6 || $crp - 0.18 < $T5 + 0.08 - 1e-6} {
        error "c2: T1/T5 crowd the rail contacts"
    }

    # --- columns (gate centres) --------------------------------------------
    set pitch 0.51                         ;# gate to gate with a shared contact
    set c1 [expr {0.14 + 0.405}]           ;# diffusion 0.14 from the cell edge
    set c2 [expr {$c1 + $pitch}]
    set c3 [expr {$c2 + $pitch}]
    set c4 [expr {$c3 + $pitch}]
    set c5 [expr {$c4 + $pitch}]
    set c6 [expr {$c5 + 0.71}]             ;# room for the inverter gate's contact flags
    set half 0.255                         ;# gate centre to shared contact centre
    set cw 0.08                            ;# half contact

    # --- devices from the kit's generator ------------------------------------
    foreach c [list $c1 $c2 $c3 $c4 $c5] {
        fet $nfet $wn $c $yn
        fet $pfet $wp $c $ypb
    }
    fet $nfet $wn_out $c6 $yn
    fet $pfet $wp_out $c6 $ypbo
    # generator's own terminal labels would become net names
    box -1 -1 [expr {$W+1}] [expr {$h+1}]
    erase labels

    # --- diffusion fix-ups ---------------------------------------------------
    set g 0.065                            ;# half gate length
    # y (series node B2-A2) is never contacted
    uncontact ndiff [expr {$c4+$g}] [expr {$c5-$g}] $yn $ynt
    uncontact pdiff [expr {$c4+$g}] [expr {$c5-$g}] $ypb $ypt
    # VSS/VDD between A1 and B1: the shared contact made short
    set n1 [expr {$c1 + $half}]
    uncontact ndiff [expr {$c1+$g}] [expr {$c2-$g}] $yn $ynt
    uncontact pdiff [expr {$c1+$g}] [expr {$c2-$g}] $ypb $ypt
    diffcontact ndc $n1 $cn $crn
    diffcontact pdc $n1 $crp $cpt
    # node between A2 and the inverter (a rail): one short contact, so T1 and
    # T5 can pass over it
    set n5 [expr {($c5 + $c6) / 2.0}]
    clear_contact ndiff [expr {$c5+$g}] [expr {$c6-$g}] $yn $ynto
    clear_contact pdiff [expr {$c5+$g}] [expr {$c6-$g}] $ypbo $ypt
    # what the devices had there: core height, and the inverter's own source
    rect ndiff [expr {$c5+$g}] $yn [expr {$c6-$g}] $ynt
    rect pdiff [expr {$c5+$g}] $ypb [expr {$c6-$g}] $ypt
    rect ndiff [expr {$c6-0.405}] $yn [expr {$c6-$g}] $ynto
    rect pdiff [expr {$c6-0.405}] $ypbo [expr {$c6-$g}] $ypt
    diffcontact ndc $n5 $cn $crn
    diffcontact pdc $n5 $crp $cpt

    # --- poly: columns from n gate to p gate, contacts ------------------------
    foreach c [list $c1 $c2 $c3 $c4 $c5] {
        rect poly [expr {$c-0.065}] $ynt [expr {$c+0.065}] $ypb
    }
    rect poly [expr {$c6-0.065}] $ynto [expr {$c6+0.065}] $ypbo
    polycontact $c1 $T4                    ;# A
    polycontact $c5 $T4
    polycontact $c2 $T2                    ;# B
    polycontact $c4 $T2
    polycontact $c3 $T3                    ;# Zg
    # inverter gate: contacts on T2 and T4 on flags left of c6, clear of the Z strap
    set zbg [expr {$c6 - 0.20}]
    foreach T [list $T2 $T4] {
        polycontact $zbg $T
        rect poly $zbg [expr {$T-0.15}] [expr {$c6+0.065}] [expr {$T+0.15}]
    }

    # --- Metal1 ----------------------------------------------------------------
    set n0 [expr {$c1 - $half}]; set n2 [expr {$c2 + $half}]
    set n3 [expr {$c3 + $half}]; set n6 [expr {$c6 + $half}]
    set t 0.08                              ;# half track
    # straps leave a contact as wide as the generator's contact Metal1 (0.26),
    # so no notch forms where they meet
    set sw 0.13
    # x, n side and p side (separate nets), on T1 and T5
    rect m1 [expr {$n0-$sw}] $cn [expr {$n0+$sw}] [expr {$T1+$t}]
    rect m1 [expr {$n2-$sw}] $cn [expr {$n2+$sw}] [expr {$T1+$t}]
    rect m1 [expr {$n0-$sw}] [expr {$T1-$t}] [expr {$n2+$sw}] [expr {$T1+$t}]
    rect m1 [expr {$n0-$sw}] [expr {$T5-$t}] [expr {$n0+$sw}] $cpt
    rect m1 [expr {$n2-$sw}] [expr {$T5-$t}] [expr {$n2+$sw}] $cpt
    rect m1 [expr {$n0-$sw}] [expr {$T5-$t}] [expr {$n2+$sw}] [expr {$T5+$t}]
    # rails: the VSS/VDD nodes strap straight out to their rail
    foreach n [list $n1 $n5] {
        rect m1 [expr {$n-$cw}] 0 [expr {$n+$cw}] $crn
        rect m1 [expr {$n-$cw}] $crp [expr {$n+$cw}] $h
    }
    # zb: n contact up to T1, p contact down to T5, each on to its own flag on c6
    rect m1 [expr {$n3-$sw}] $cn [expr {$n3+$sw}] [expr {$T1+$t}]
    rect m1 [expr {$n3-$sw}] [expr {$T1-$t}] [expr {$zbg+$t}] [expr {$T1+$t}]
    rect m1 [expr {$zbg-$t}] [expr {$T1-$t}] [expr {$zbg+$t}] [expr {$T2+$t}]
    rect m1 [expr {$n3-$sw}] [expr {$T5-$t}] [expr {$n3+$sw}] $cpt
    rect m1 [expr {$n3-$sw}] [expr {$T5-$t}] [expr {$zbg+$t}] [expr {$T5+$t}]
    rect m1 [expr {$zbg-$t}] [expr {$T4-$t}] [expr {$zbg+$t}] [expr {$T5+$t}]
    # A on T4, B on T2, each with a pad for the router's Via1 (0.19 via wants
    # 0.21 x 0.29 of Metal1): tracks are 0.16, so A grows down over c1 and B up
    # over c2 into T3, which Z leaves free left of c3
    rect m1 [expr {$c1-0.13}] [expr {$T4-$t}] [expr {$c5+0.13}] [expr {$T4+$t}]
    rect m1 [expr {$c2-0.13}] [expr {$T2-$t}] [expr {$c4+0.13}] [expr {$T2+$t}]
    rect m1 [expr {$c1-0.13}] [expr {$T3-$t}] [expr {$c1+0.13}] [expr {$T4+$t}]
    rect m1 [expr {$c2-0.13}] [expr {$T2-$t}] [expr {$c2+0.13}] [expr {$T3+$t}]
    # Z: the inverter's drains strapped together, fed back to Zg on T3
    rect m1 [expr {$n6-$sw}] $cn [expr {$n6+$sw}] $cpt
    rect m1 [expr {$c3-0.13}] [expr {$T3-$t}] [expr {$n6+$sw}] [expr {$T3+$t}]

    # --- row frame, ports, properties ------------------------------------------
    frame $W
    pin Z   1 output signal [expr {$n6-0.13}] $cn [expr {$n6+0.13}] $cpt
    pin A   2 input  signal [expr {$c1-0.13}] [expr {$T4-$t}] [expr {$c5+0.13}] [expr {$T4+$t}]
    pin B   3 input  signal [expr {$c2-0.13}] [expr {$T2-$t}] [expr {$c4+0.13}] [expr {$T2+$t}]
    set rh [expr {[dict get $row rail_width] / 2.0}]
    pin VDD 4 inout power  0 [expr {$h-$rh}] $W [expr {$h+$rh}]
    pin VSS 5 inout ground 0 [expr {-$rh}] $W $rh
    cellprops $W
    finish $name
}
