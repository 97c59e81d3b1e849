# c2a: asymmetric C-element (hap_c2a_<drive>): Z rises when A = P = 1, falls
# when A = 0 whatever P is, holds otherwise.
#
# Circuit (cells/hap_c2a_1/hap_c2a_1.cdl): static, no ratioed keeper
#   zb = NOT( A.(P + Z) ),  Z = NOT zb
# pull-down nA in series with (nP || nZ), pull-up pA || (pP series pZ), then
# the output inverter.  Left to right, one gate column per input, the n and p
# strips sharing them, the inverter sharing the rail contact:
#
#   n:  m |P| zb |Z| m  |A| VSS |I| Z      (m twice: strapped)
#   p: VDD|P| k  |Z| zb |A| VDD |I| Z      (k never contacted)
#       c1      c2      c3      c4
#
# Device order: nA sits at the rail, which is what lets the core share VSS
# with the inverter (nA at zb would cost a diffusion break, a site), and it
# suits the cell: nP (with nZ) is next to zb, so when P is the last input up
# m is already at VSS (A held it there) and P's edge discharges zb alone; on
# the p side pZ is next to zb, Z being the last gate of that stack to switch
# (it follows zb).  Z's falling edge goes through the lone pA, straight from
# VDD to zb.  Drive 2 adds a second inverter finger c5 (Z |I| VSS at the end).
#
# Metal1 only.  Z reaches its gate c2, which lies between zb's n contact and
# zb's p contact, so zb's halves cannot meet in the middle: they meet in a
# ring round the left end of the cell (over the strips' ends, at the edge of
# the cell), and zb comes down to a flag on the inverter's gate from the p
# side, Z passing under the flag.  In the strips, wires run over diffusion:
#   n strip: m strap along the bottom (m's contacts short, at the bottom),
#            zb's ring wire along the top (zb's contact short, at the top)
#   p strip: zb's ring wire along the bottom (zb's contact short there), the
#            VDD contacts short at the top
# a contact, 0.18, a contact: 0.64 the least core width either way.  Between
# the strips: P's bar on c1, Z on one track from its strap to c2, A's bar on c3
# above Z.  P and A are bars of Metal1 the height of what is free, so a
# router's Via1 (0.19 via wants 0.21 x 0.29 of Metal1) lands anywhere on them.
#
# Sizing: drive 1's core 0.64/0.64 is the least the strips' wires allow (it
# only drives the inverter gate); its inverter is the kit's inv_1 (n 0.74,
# p 1.12).  Drive 2's inverter is two fingers as wide as the row lets them:
# n 0.96 up to NWell - 0.31 (NW.d, 1.44), p 1.24 down to NWell + 0.31 (NW.c,
# 2.06), i.e. 2.6x drive 1's pull-down and 2.2x its pull-up, so its delay
# grows with load under half as fast (a bare 2x leaves the light-load end of
# the curve short of that: zb's own slew adds to it).  Its core, 0.80 both
# ways, drives the 2.4x inverter gate; 0.80 is the most n core that leaves Z
# its track (0.22 over the n core, 0.34 under the flag, which sits 0.22 under
# the p fingers: Cnt.e).

namespace eval hap {
    variable c2a_sizes {
        1 {wn 0.64 wp 0.64 wn_out 0.74 wp_out 1.12 fingers 1 sites 6}
        2 {wn 0.80 wp 0.80 wn_out 0.96 wp_out 1.24 fingers 2 sites 7}
    }
}

proc hap::gen_c2a {name drive} {
    variable row
    variable nfet
    variable pfet
    variable c2a_sizes
    dict with c2a_sizes $drive {}
    set site [dict get $row site]
    set h    [dict get $row height]
    set W    [expr {$sites * $site}]
    # the strips step up from the core to the inverter, never down: a step
    # down would put the wider side's edge against the inverter's gate
    if {$wn > $wn_out || $wp > $wp_out} { error "c2a: core wider than the inverter" }

    fresh_cell $name

    # --- vertical plan (microns) -----------------------------------------
    set yn   0.48                          ;# n diffusion bottom (as c2)
    set ynt  [expr {$yn + $wn}]            ;# n core top
    set ynto [expr {$yn + $wn_out}]        ;# n inverter top
    set ypt  3.30                          ;# p diffusion top (as c2)
    set ypb  [expr {$ypt - $wp}]           ;# p core bottom
    set ypbo [expr {$ypt - $wp_out}]       ;# p inverter bottom
    set cn  [expr {$yn + 0.07}]            ;# contacts keep 0.07 inside diffusion
    set cnt [expr {$ynt - 0.07}]
    set cp  [expr {$ypb + 0.07}]
    set cpt [expr {$ypt - 0.07}]
    set crn [expr {$cn + 0.16}]            ;# short contacts: one cut
    set crp [expr {$cpt - 0.16}]
    set zbn [expr {$cnt - 0.16}]           ;# zb's short n contact, at the top
    set zbp [expr {$cp + 0.16}]            ;# zb's short p contact, at the bottom
    set Yf [expr {$ypbo - 0.22}]           ;# zb's flag on the inverter gate
    set Yz [expr {$ynt + 0.22}]            ;# Z's track
    if {$zbn < $crn + 0.18 - 1e-6 || $crp < $zbp + 0.18 - 1e-6} {
        error "c2a: core strips too narrow for a wire beside a contact"
    }
    if {$Yz + 0.34 > $Yf + 1e-6} { error "c2a: no room for Z under zb's flag" }
    if {$ynto > 1.44 + 1e-6 || $ypbo < 2.06 - 1e-6} { error "c2a: inverter strips break NW.c/NW.d" }
    # P and A bars: 0.18 clear of the wires in the strips and of Z
    set bar_lo [expr {$cnt + 0.18}]
    set bar_hi [expr {$cp - 0.18}]
    set abar_lo [expr {$Yz + 0.08 + 0.18}]
    set Yp [expr {($bar_lo + $bar_hi) / 2.0}]
    set Ya [expr {($abar_lo + $bar_hi) / 2.0}]
    if {$Ya - 0.22 < $ynt - 1e-6 || $Ya + 0.22 > $ypb + 1e-6 || $bar_hi - $abar_lo < 0.29 - 1e-6} {
        error "c2a: no room for A's contact and pad"
    }

    # --- columns (gate centres) --------------------------------------------
    # zb's ring wire, 0.10 from the edge: the kit's cells keep their Metal1
    # (rails aside) 0.105 or more from theirs, a mirrored copy is 0.20 away
    set ring 0.10
    set pitch 0.51                         ;# gate to gate with a shared contact
    set c1 [expr {$ring + 0.16 + 0.18 + 0.13}]   ;# P's bar 0.18 clear of the ring
    set c2 [expr {$c1 + $pitch}]
    set c3 [expr {$c2 + $pitch}]
    set c4 [expr {$c3 + 0.71}]             ;# room for the flag between A's bar and Z's strap
    set c5 [expr {$c4 + $pitch}]
    set half 0.255
    set g 0.065                            ;# half gate length
    set t 0.08                             ;# half track
    set n0 [expr {$c1 - $half}]; set n1 [expr {$c1 + $half}]
    set n2 [expr {$c2 + $half}]; set n3 [expr {($c3 + $c4) / 2.0}]
    set n4 [expr {$c4 + $half}]; set n5 [expr {$c5 + $half}]
    set zbx [expr {$c4 - 0.20}]            ;# flag contact, clear of Z's strap
    set xend [expr {($fingers == 2 ? $n5 : $n4) + 0.155}]
    if {$xend + 0.11 > $W + 1e-6} { error "c2a: $sites sites too few" }

    # --- devices from the kit's generator ------------------------------------
    foreach c [list $c1 $c2 $c3] {
        fet $nfet $wn $c $yn
        fet $pfet $wp $c $ypb
    }
    set inv [list $c4]
    if {$fingers == 2} { lappend inv $c5 }
    foreach c $inv {
        fet $nfet $wn_out $c $yn
        fet $pfet $wp_out $c $ypbo
    }
    box -1 -1 [expr {$W+1}] [expr {$h+1}]
    erase labels

    # --- diffusion fix-ups ---------------------------------------------------
    # every core contact is redrawn short (or not at all); the inverter's
    # drain (and drive 2's outer source) keep the generator's
    uncontact ndiff [expr {$c1-0.405}] [expr {$c1-$g}] $yn $ynt
    uncontact pdiff [expr {$c1-0.405}] [expr {$c1-$g}] $ypb $ypt
    foreach {a b} [list $c1 $c2 $c2 $c3] {
        uncontact ndiff [expr {$a+$g}] [expr {$b-$g}] $yn $ynt
        uncontact pdiff [expr {$a+$g}] [expr {$b-$g}] $ypb $ypt
    }
    # between A and the inverter: core height, then the inverter's own source
    clear_contact ndiff [expr {$c3+$g}] [expr {$c4-$g}] $yn $ynto
    clear_contact pdiff [expr {$c3+$g}] [expr {$c4-$g}] $ypbo $ypt
    rect ndiff [expr {$c3+$g}] $yn [expr {$c4-$g}] $ynt
    rect pdiff [expr {$c3+$g}] $ypb [expr {$c4-$g}] $ypt
    rect ndiff [expr {$c4-0.405}] $yn [expr {$c4-$g}] $ynto
    rect pdiff [expr {$c4-0.405}] $ypbo [expr {$c4-$g}] $ypt
    diffcontact ndc $n0 $cn $crn           ;# m
    diffcontact ndc $n2 $cn $crn
    diffcontact ndc $n1 $zbn $cnt          ;# zb, n
    diffcontact pdc $n2 $cp $zbp           ;# zb, p
    diffcontact pdc $n0 $crp $cpt          ;# VDD
    diffcontact pdc $n3 $crp $cpt
    diffcontact ndc $n3 $cn $cnt           ;# VSS: nothing crosses it in the strip

    # --- poly ----------------------------------------------------------------
    foreach c [list $c1 $c2 $c3] {
        rect poly [expr {$c-$g}] $ynt [expr {$c+$g}] $ypb
    }
    foreach c $inv {
        rect poly [expr {$c-$g}] $ynto [expr {$c+$g}] $ypbo
    }
    polycontact $c1 $Yp                    ;# P
    polycontact $c2 $Yz                    ;# Z, fed back
    polycontact $c3 $Ya                    ;# A
    polycontact $zbx $Yf                   ;# zb, on a flag left of c4
    rect poly $zbx [expr {$Yf-0.15}] [expr {$c4+$g}] [expr {$Yf+0.15}]
    # drive 2: the second finger's gate joined under Z's strap
    if {$fingers == 2} { rect poly $c4 [expr {$Yf-$g}] [expr {$c5+$g}] [expr {$Yf+$g}] }

    # --- Metal1 ----------------------------------------------------------------
    set sw 0.13                            ;# as wide as a contact's Metal1
    # m: along the bottom of the n strip, under zb's contact
    rect m1 [expr {$n0-$sw}] $cn [expr {$n2+$sw}] $crn
    # zb: ring from its n contact round the left end to its p contact, on to
    # the flag
    set rr [expr {$ring + 0.16}]
    rect m1 $ring $zbn [expr {$n1+$sw}] $cnt
    rect m1 $ring $zbn $rr $zbp
    rect m1 $ring $cp [expr {$zbx+$t}] $zbp
    rect m1 [expr {$zbx-$t}] [expr {$Yf-$t}] [expr {$zbx+$t}] $zbp
    # rails
    foreach n [list $n0 $n3] {
        rect m1 [expr {$n-$t}] $crp [expr {$n+$t}] $h
    }
    rect m1 [expr {$n3-$t}] 0 [expr {$n3+$t}] $cn
    if {$fingers == 2} {
        rect m1 [expr {$n5-$sw}] 0 [expr {$n5+$sw}] $cn
        rect m1 [expr {$n5-$sw}] $cpt [expr {$n5+$sw}] $h
    }
    # P and A: bars on their gate columns
    rect m1 [expr {$c1-$sw}] $bar_lo [expr {$c1+$sw}] $bar_hi
    rect m1 [expr {$c3-$sw}] $abar_lo [expr {$c3+$sw}] $bar_hi
    # Z: the inverter's drains strapped, fed back to c2 under the flag
    rect m1 [expr {$n4-$sw}] $cn [expr {$n4+$sw}] $cpt
    rect m1 [expr {$c2-$sw}] [expr {$Yz-$t}] [expr {$n4+$sw}] [expr {$Yz+$t}]

    # --- row frame, ports, properties ------------------------------------------
    frame $W
    pin Z   1 output signal [expr {$n4-$sw}] $cn [expr {$n4+$sw}] $cpt
    pin A   2 input  signal [expr {$c3-$sw}] $abar_lo [expr {$c3+$sw}] $bar_hi
    pin P   3 input  signal [expr {$c1-$sw}] $bar_lo [expr {$c1+$sw}] $bar_hi
    set rh [expr {[dict get $row rail_width] / 2.0}]
    pin VDD 4 inout power  0 [expr {$h-$rh}] $W [expr {$h+$rh}]
    pin VSS 5 inout ground 0 [expr {-$rh}] $W $rh
    cellprops $W
    finish $name
}
