# arrdet4: four-input arrival detector (hap_arrdet4_<drive>), Z = AND(A,B,C,D)
# while S = 0, NOR(A,B,C,D) while S = 1 (the phase S picks which arrival counts).
#
# Circuit (cells/hap_arrdet4_1/hap_arrdet4_1.cdl), 28 devices:
#   hb = NAND4(A..D)  n in series, p in parallel     (all high)
#   lo = NOR4(A..D)   n in parallel, p in series     (all low), o = NOT lo
#   sb = NOT S;  Z = NOT((S + hb).(sb + o)), an OAI22 (the CDL's header says
#   why the OAI and not the AOI form: no glitch while S changes)
#
# Layout, left to right, 18 sites (8.64 x 3.78 um, 32.66 um^2; the kit
# neighbour and4_1 + nor4_1 + mux2_1 takes 24).  n strips below, p strips
# above, one gate column a device pair; |x| a gate, .. a series node with no
# contact, || a diffusion break:
#
#   n:  hb |A| .. |B| .. |C| .. |D| VSS |D| lo  |C| VSS |B| lo  |A| VSS |lo| o  ||
#   p:  lo |A| .. |B| .. |C| .. |D| VDD |D| hb  |C| VDD |B| hb  |A| VDD |lo| o  ||
#       x0  G1: the two series stacks  m   P: the two parallel groups  c4  o's inverter
#
#   n:  || VSS |o| x |hb| Z  |S| x   |sb| VSS || VSS |S| sb
#   p:  || y2  |o| Z |hb| y1 |S| VDD |sb| y2  || VDD |S| sb
#          q0       OAI22                 q4     S's inverter
#
# Why this order.
#   - G1: the NAND's series n and the NOR's series p share four gate columns
#     and have no inner contact, so the gates sit 0.31 apart (0.18 of poly
#     space) but A-B, 0.48: A's contact needs 0.18 of Metal1 from lo's strap.
#     P: the NOR's parallel n and the NAND's parallel p, mirrored (D next to
#     D) to share m with G1 and c4 with o's inverter.  Neither stack ends in a
#     rail at its output end, so G1's output end x0 is the cell's left edge.
#   - hb and lo swap sides between x0 (hb on the n strip, lo on the p strip)
#     and P (lo on P's n contacts, hb on its p contacts): hb goes round lo's
#     contact, out left along the n strip's bottom, up a strap at the cell
#     edge and right above lo's short contact; lo drops at x0 to a track over
#     the n strips.  hb's track runs under the short VDD contacts to the
#     OAI22, lo's to o's inverter.
#   - Inputs: D's two gates join in a poly ring round m (D's gate stubs and
#     two plates 0.07 off G1's strips, D2's column); its pad is on a flag
#     right of D2, 0.14 clear of G1's p strip (Cnt.e).  A, B, C each have a
#     contact on G1's column and one on P's, joined by a Metal1 track, from
#     below: lo, B, C, A, D's pad, hb.  In G1 the contacts sit on flags: B's
#     left (A 0.18 off), C's right into the ring's open middle (D's plates
#     0.18 below and above), A's right (lo's strap 0.18 left); pins on the
#     tracks where they are alone (A and B at P's columns, C on G1's contact).
#   - o's p contact would block hb's track: it sits on a tongue of drain
#     diffusion below the inverter's p strip, 0.07 clear of the gate, with
#     hb 0.18 above it; o's strap joins it to the n contact.
#   - OAI22 in the order o hb S sb, both strips unbroken.  Z's n contact (short,
#     top of the strip) and p contact (short, bottom) are joined by a strap up
#     from q2, across hb's gate and on to q1: left of it o's gate and hb's
#     lower half, reached from the left (o along the channel, hb down from its
#     track before q1); right of it S and sb, reached from S's inverter at the
#     right edge, so no input crosses Z.  x joins q1 and q3 along the n strip's
#     bottom under Z's contact; y2 joins q0 and q4 along the p strip's top,
#     dropping under q3's VDD contact.  Z's pin pad is its p contact and the
#     strap's top.
#   - Every rail contact a wire passes is short, at the rail side.
# Metal1 only.  Tracks 0.16, 0.18 apart; poly contacts 0.14 from diffusion.
#
# Sizes (microns; l = 0.13), and why:
#   NAND4   n 0.64 (series), p 0.42 (parallel): the CDL's first sizes.
#   NOR4    n 0.30 (parallel), p 1.00 (series; the CDL had 0.84): the widest
#           series p that leaves A's contact 0.14 under G1's p strip.
#   o inv   n 0.64 (the CDL had 0.30), p 0.42.  lo's rise through the series
#           p and o's fall are the first two stages of the NOR arrival (D fall
#           -> Z rise); the first draw, with the CDL's sizes (and o's p at
#           0.98 then), gave 371.2 ps against the kit's 310.7; now 306.5.
#   S inv   n 0.30, p 0.74 (the CDL had 0.42): sb's rise sets S fall -> Z
#           fall with the inputs low: 153.7 ps at 0.42, 127.5 at 0.74 (kit
#           153.2).
#   OAI22   n 0.74, p 1.12: the kit's drive-1 output.
#
# Extracted (Magic, pre_layout=1), input slew 0.0186 ns, load 10 fF, from
# sim/energy.tcl (the kit neighbour on the same bench):
#   arc (the last input D)                    typ hap / kit     slow hap / kit
#   D rise -> Z rise  (A&B&C, S = 0)          231.9 / 302.7     370.1 / 489.0 ps
#   D fall -> Z rise  (!A&!B&!C, S = 1)       306.5 / 310.7     479.5 / 494.3
#   S rise -> Z fall  (A&B&C&D)                66.4 / 200.0     105.4 / 315.5
#   S fall -> Z fall  (!A&!B&!C&!D)           127.5 / 153.2     201.3 / 239.0
#   energy per two-phase cycle (two pulses)    88.1 / 125.7      70.9 / 100.9 fJ
# sim/pulse.tcl -what arrival (every arrival order, pairs and all four
# together, both phases, 150 and 800 ps apart): 74 of 74 cases clean at typ
# and slow; Z's peak before the last input 45 mV (3.8 % of VDD), no rebound
# after a phase change.
namespace eval hap {
    variable arrdet4_sizes {
        1 {wnh 0.64 wph 0.42 wnl 0.30 wpl 1.00
           wno 0.64 wpo 0.42 wns 0.30 wps 0.74
           wn 0.74 wp 1.12 sites 18}
    }
}

namespace eval hap::ad {
    variable cg 0.19     ;# contact centre to gate edge (Cnt.f 0.11 + half a contact)
    variable ce 0.15     ;# contact centre to the end of its diffusion (Cnt.c)
    variable gap 0.21    ;# diffusion to diffusion (Act.b)
    variable g 0.065     ;# half a gate
    variable t 0.08      ;# half a wire
}

# Poly pad with its contact cut, no Metal1 (the caller draws the Metal1).
proc hap::ad::pcut {x y} {
    hap::rect poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    hap::rect pc   [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
}

proc hap::gen_arrdet4 {name drive} {
    variable row
    variable nfet
    variable pfet
    variable arrdet4_sizes
    dict with arrdet4_sizes $drive {}
    set site [dict get $row site]
    set h    [dict get $row height]
    set W    [expr {$sites * $site}]
    set cg $ad::cg; set ce $ad::ce; set gap $ad::gap; set g $ad::g; set t $ad::t
    set brk   [expr {2*$ce + $gap}]          ;# contact to contact across a break (0.51)

    # --- columns (x, from the left edge) -------------------------------------------
    set e   0.09                             ;# Metal1 to the cell edge
    set xhb [expr {$e + $t}]                 ;# hb's strap at the left edge
    set x0  [expr {$e + 0.16 + 0.18 + 0.13}] ;# G1's output end: hb (n), lo (p)
    set cA  [expr {$x0 + $cg + $g}]
    # A's contact on a flag right, its Metal1 0.18 from lo's strap (left-aligned
    # on lo's contact at x0); B 0.18 beyond the flag
    set xA  [expr {$x0 + 0.03 + 0.18 + 0.13}]
    set cB  [expr {$xA + 0.15 + 0.18 + $g}]
    set cC  [expr {$cB + 2*$g + 0.18}]       ;# the series stacks: no contacts inside
    set cD  [expr {$cC + 2*$g + 0.18}]
    set m   [expr {$cD + $g + $cg}]          ;# VSS / VDD shared with the parallel group
    set cD2 [expr {$m + $cg + $g}]
    set c1  [expr {$cD2 + $g + $cg}]         ;# lo / hb
    set cC2 [expr {$c1 + $cg + $g}]
    set c2  [expr {$cC2 + $g + $cg}]         ;# VSS / VDD
    set cB2 [expr {$c2 + $cg + $g}]
    set c3  [expr {$cB2 + $g + $cg}]         ;# lo / hb
    set cA2 [expr {$c3 + $cg + $g}]
    set c4  [expr {$cA2 + $g + $cg}]         ;# VSS / VDD shared with o's inverter
    set cI  [expr {$c4 + $cg + $g}]          ;# o's inverter (gate lo)
    set xo  [expr {$cI + $g + 0.07 + 0.07 + 0.08}] ;# o, its p contact on a tongue 0.07 clear of the gate
    set q0  [expr {$xo + $brk}]              ;# OAI22: VSS / y2
    set g1  [expr {$q0 + $cg + $g}]          ;# o
    set q1  [expr {$g1 + $g + $cg}]          ;# x / Z
    set g2  [expr {$q1 + $cg + $g}]          ;# hb
    set q2  [expr {$g2 + $g + $cg}]          ;# Z / y1
    set g3  [expr {$q2 + $cg + $g}]          ;# S
    set q3  [expr {$g3 + $g + $cg}]          ;# x / VDD
    set g4  [expr {$q3 + $cg + $g}]          ;# sb
    set q4  [expr {$g4 + $g + $cg}]          ;# VSS / y2
    set s0  [expr {$q4 + $brk}]              ;# S's inverter: VSS / VDD
    set cS  [expr {$s0 + $cg + $g}]
    set s1  [expr {$cS + $g + $cg}]          ;# sb
    if {$s1 + $ce + 0.11 > $W + 1e-6} { error "arrdet4: [format %.3f [expr {$s1+$ce+0.11}]] um of devices in $sites sites" }

    fresh_cell $name

    # --- vertical plan (microns) -------------------------------------------------------
    set yn  0.48                             ;# n devices start (pSD.j)
    set ypt 3.30                             ;# p devices end (pSD.i)
    set nw  [dict get $row nwell_ybot]
    foreach wnx [list $wnh $wnl $wno $wns $wn] {
        if {$yn + $wnx > $nw - 0.31 + 1e-6} { error "arrdet4: n device reaches the NWell (NW.d)" }
    }
    foreach wpx [list $wph $wpl $wpo $wps $wp] {
        if {$ypt - $wpx < $nw + 0.31 - 1e-6} { error "arrdet4: p device leaves the NWell (NW.c)" }
    }
    set cn  [expr {$yn + 0.07}]              ;# contact bars keep 0.07 inside diffusion
    set cpt [expr {$ypt - 0.07}]
    set crn [expr {$cn + 0.16}]              ;# short contacts: one cut, at the rail side
    set crp [expr {$cpt - 0.16}]
    set tG  [expr {$yn + $wnh}];  set bG  [expr {$ypt - $wpl}]   ;# series stacks (G1)
    set tP  [expr {$yn + $wnl}];  set bP  [expr {$ypt - $wph}]   ;# parallel group (P)
    set tI  [expr {$yn + $wno}];  set bI  [expr {$ypt - $wpo}]   ;# o's inverter
    set tO  [expr {$yn + $wn}];   set bO  [expr {$ypt - $wp}]    ;# OAI22
    set tS  [expr {$yn + $wns}];  set bS  [expr {$ypt - $wps}]   ;# S's inverter
    # Metal1 tracks (bottom, top) across the series stacks and the parallel group:
    # lo over the n strips, then B, C, A (pin pads 0.21 high where they are
    # alone), D's pad, hb under the short VDD contacts; 0.18 apart
    set ylo [list [expr {$crn + 0.18}] [expr {$crn + 0.34}]]
    set yBc [expr {max($tG + 0.14 + 0.08, [lindex $ylo 1] + 0.18 + 0.08)}]   ;# B's cuts (Cnt.e)
    set yB  [list [expr {$yBc - 0.08}] [expr {$yBc + 0.08}]]
    set yC  [list [expr {[lindex $yB 1] + 0.18}] [expr {[lindex $yB 1] + 0.34}]]
    set yCc [expr {[lindex $yC 0] + 0.105}]                                 ;# C's cut on G1, in its pad
    set yA  [list [expr {[lindex $yC 0] + 0.21 + 0.18}] [expr {[lindex $yC 0] + 0.21 + 0.34}]]
    set yAc [expr {([lindex $yA 0] + [lindex $yA 1]) / 2.0}]
    set yD  [list [expr {[lindex $yA 1] + 0.18}] [expr {[lindex $yA 1] + 0.39}]]
    set yDc [expr {([lindex $yD 0] + [lindex $yD 1]) / 2.0}]
    set yhb [list [expr {$crp - 0.34}] [expr {$crp - 0.18}]]
    # hb over lo's short contact at x0 (the same track when the p strip is wide)
    set yhb0 [list [expr {$bG + 0.23 + 0.18}] [expr {$bG + 0.23 + 0.34}]]
    if {[lindex $yhb0 0] < [lindex $yhb 0]} { set yhb0 $yhb }
    set yoe [expr {[lindex $yhb 0] - 0.18 - 0.16 - 0.07}]   ;# o's p tongue: hb passes above its contact
    if {$yAc + 0.08 + 0.14 > $bG + 1e-6} { error "arrdet4: A's contact crowds the series p strip (Cnt.e)" }
    if {$yCc - 0.15 - 0.18 < $tG + 0.20 - 1e-6 || $yCc + 0.15 + 0.18 > $bG - 0.20 + 1e-6} {
        error "arrdet4: C's contact crowds D's ring (Gat.b)"
    }
    if {[lindex $yD 1] + 0.18 > [lindex $yhb 0] + 1e-6} { error "arrdet4: no room for D's pad under hb" }
    # OAI22 channel: o's and S's contacts low, hb's and sb's a track higher, Z's
    # strap above them; y2 under the VDD contact, over Z's short p contact
    set yo  [expr {$tO + 0.22}]
    set yh  [expr {$yo + 0.34}]
    set yz0 [expr {$yh + 0.13 + 0.18}]
    set y2l [list [expr {$bO + 0.23 + 0.18}] [expr {$bO + 0.23 + 0.34}]]
    if {$yh + 0.08 + 0.14 > $bO + 1e-6} { error "arrdet4: hb's contact crowds the OAI22's p strip (Cnt.e)" }
    if {$bO + 0.23 - $yz0 < 0.29 - 1e-6} { error "arrdet4: Z's pin pad under 0.29" }
    if {[lindex $y2l 1] + 0.18 > $crp + 1e-6} { error "arrdet4: y2's track crowds the VDD contact" }

    # --- devices from the kit's generator ------------------------------------------------
    # a column a device pair: gate centre, n width, p width
    set cols [list $cA $wnh $wpl  $cB $wnh $wpl  $cC $wnh $wpl  $cD $wnh $wpl \
                   $cD2 $wnl $wph  $cC2 $wnl $wph  $cB2 $wnl $wph  $cA2 $wnl $wph \
                   $cI $wno $wpo \
                   $g1 $wn $wp  $g2 $wn $wp  $g3 $wn $wp  $g4 $wn $wp \
                   $cS $wns $wps]
    foreach {cx wnx wpx} $cols {
        fet $nfet $wnx $cx $yn
        fet $pfet $wpx $cx [expr {$ypt - $wpx}]
    }
    # the generator's labels would become net names; its contacts and their Metal1
    # are all redrawn below.  Along the series stacks (0.31 apart) a neighbour's
    # generated contact lands on a gate: every gate is painted back as generated,
    # the diffusion around them as the strips below want it.
    box -1 -1 [expr {$W+1}] [expr {$h+1}]
    erase labels
    erase ndc
    erase pdc
    erase ndiff
    erase pdiff
    erase m1
    foreach {cx wnx wpx} $cols {
        rect nmos [expr {$cx-$g}] $yn [expr {$cx+$g}] [expr {$yn+$wnx}]
        rect pmos [expr {$cx-$g}] [expr {$ypt-$wpx}] [expr {$cx+$g}] $ypt
    }

    # --- diffusion strips, painted between and beyond the gates -----------------------------
    # n: G1 (tall) + parallel group + o's inverter, one strip with a step after m
    set xs [expr {$m + 0.12}]                ;# the step: 0.07 clear of D2's gate
    set L [expr {$x0 - $ce}]
    # G1's series stacks, n and p alike: from x0 between the gates to the step
    foreach {diff y1 y2} [list ndiff $yn $tG pdiff $bG $ypt] {
        rect $diff $L $y1 [expr {$cA-$g}] $y2
        foreach a [list $cA $cB $cC] b [list $cB $cC $cD] {
            rect $diff [expr {$a+$g}] $y1 [expr {$b-$g}] $y2
        }
        rect $diff [expr {$cD+$g}] $y1 $xs $y2
    }
    rect ndiff [expr {$cD+$g}] $yn [expr {$cD2-$g}] $tP
    foreach {a b} [list $cD2 $cC2  $cC2 $cB2  $cB2 $cA2  $cA2 $cI] {
        rect ndiff [expr {$a+$g}] $yn [expr {$b-$g}] $tP
    }
    set xi [expr {$cA2 + $g + 0.07}]         ;# o's inverter tall from 0.07 past A2's gate
    rect ndiff $xi $yn [expr {$cI-$g}] $tI
    rect ndiff [expr {$cI+$g}] $yn [expr {$xo+$ce}] $tI
    # p: the same; o's drain also runs down a tongue to its contact
    rect pdiff [expr {$cD+$g}] $bP [expr {$cD2-$g}] $ypt
    foreach {a b} [list $cD2 $cC2  $cC2 $cB2  $cB2 $cA2] {
        rect pdiff [expr {$a+$g}] $bP [expr {$b-$g}] $ypt
    }
    rect pdiff [expr {$cA2+$g}] $bP [expr {$cI-$g}] $ypt
    rect pdiff $xi $bI [expr {$cI-$g}] $ypt
    rect pdiff [expr {$cI+$g}] $bI [expr {$xo+$ce}] $ypt
    if {$yoe < $bI} { rect pdiff [expr {$cI+$g+0.07}] $yoe [expr {$xo+$ce}] $bI }
    # OAI22
    set gs [list $g1 $g2 $g3 $g4]
    rect ndiff [expr {$q0-$ce}] $yn [expr {$g1-$g}] $tO
    rect pdiff [expr {$q0-$ce}] $bO [expr {$g1-$g}] $ypt
    foreach a [lrange $gs 0 end-1] b [lrange $gs 1 end] {
        rect ndiff [expr {$a+$g}] $yn [expr {$b-$g}] $tO
        rect pdiff [expr {$a+$g}] $bO [expr {$b-$g}] $ypt
    }
    rect ndiff [expr {$g4+$g}] $yn [expr {$q4+$ce}] $tO
    rect pdiff [expr {$g4+$g}] $bO [expr {$q4+$ce}] $ypt
    # S's inverter
    rect ndiff [expr {$s0-$ce}] $yn [expr {$cS-$g}] $tS
    rect ndiff [expr {$cS+$g}] $yn [expr {$s1+$ce}] $tS
    rect pdiff [expr {$s0-$ce}] $bS [expr {$cS-$g}] $ypt
    rect pdiff [expr {$cS+$g}] $bS [expr {$s1+$ce}] $ypt

    # --- diffusion contacts ------------------------------------------------------------------
    # short at the rail side where a wire passes, full where nothing does
    diffcontact ndc $x0 $cn $crn                                  ;# hb (edge strap from the left)
    diffcontact pdc $x0 [expr {$bG+0.07}] [expr {$bG+0.23}]       ;# lo, hb passes above
    foreach xx [list $m $c2 $c4] {                                ;# rails
        diffcontact ndc $xx $cn $crn
        diffcontact pdc $xx $crp $cpt
    }
    foreach xx [list $c1 $c3] {                                   ;# lo (n), hb (p)
        diffcontact ndc $xx $cn [expr {$tP-0.07}]
        diffcontact pdc $xx [expr {$bP+0.07}] $cpt
    }
    diffcontact ndc $xo $cn $crn                                  ;# o, short: lo ends beside it
    diffcontact pdc $xo [expr {$yoe+0.07}] [expr {$yoe+0.23}]     ;# o, on the tongue, hb passes above
    diffcontact ndc $q0 $cn $crn                                  ;# OAI22: VSS
    diffcontact pdc $q0 $crp $cpt                                 ;#        y2, at the top
    diffcontact ndc $q1 $cn $crn                                  ;#        x
    diffcontact pdc $q1 [expr {$bO+0.07}] [expr {$bO+0.23}]       ;#        Z
    diffcontact ndc $q2 [expr {$tO-0.23}] [expr {$tO-0.07}]       ;#        Z, x passes below
    diffcontact ndc $q3 $cn $crn                                  ;#        x
    diffcontact pdc $q3 $crp $cpt                                 ;#        VDD
    diffcontact ndc $q4 $cn $crn                                  ;#        VSS
    diffcontact pdc $q4 {*}$y2l                                   ;#        y2
    diffcontact ndc $s0 $cn $crn                                  ;# S's inverter: VSS
    diffcontact pdc $s0 $crp $cpt                                 ;#               VDD
    diffcontact ndc $s1 $cn [expr {$tS-0.07}]                     ;#               sb
    diffcontact pdc $s1 [expr {$bS+0.07}] $cpt

    # --- poly ----------------------------------------------------------------------------------
    # plain columns from n gate to p gate
    foreach {cx wnx wpx} $cols {
        if {$cx == $cD} continue
        rect poly [expr {$cx-$g}] [expr {$yn+$wnx}] [expr {$cx+$g}] [expr {$ypt-$wpx}]
    }
    # D: a ring round m's column joins D's gates to D2's
    set r0 [expr {$cD-$g}]; set r1 [expr {$cD2+$g}]
    rect poly $r0 [expr {$tG+0.07}] $r1 [expr {$tG+0.20}]
    rect poly $r0 [expr {$bG-0.20}] $r1 [expr {$bG-0.07}]
    rect poly $r0 $tG [expr {$cD+$g}] [expr {$tG+0.07}]
    rect poly $r0 [expr {$bG-0.07}] [expr {$cD+$g}] $bG
    # G1's contacts: A on a flag right (its Metal1 0.18 from lo's strap), B on a
    # flag left, C on a flag right into the ring
    set xB [expr {$cB - 0.085}]
    set xC [expr {$cC + 0.085}]
    ad::pcut $xA $yAc
    ad::pcut $xB $yBc
    ad::pcut $xC $yCc
    # D's contact on a flag right of D2, 0.14 clear of G1's tall p diffusion
    set xD [expr {$xs + 0.14 + 0.08}]
    ad::pcut $xD $yDc
    # the parallel group's contacts
    ad::pcut $cC2 [expr {([lindex $yC 0]+[lindex $yC 1])/2.0}]
    ad::pcut $cB2 $yBc
    ad::pcut $cA2 $yAc
    # lo on o's inverter: a flag left, clear of c4's contact and o's strap
    set xl [expr {$cI - 0.085}]; set yl [expr {$tI + 0.24}]
    ad::pcut $xl $yl
    # OAI22: o on a flag left, hb on a flag left (clear of Z's strap), S on a flag
    # right, sb on a flag right
    ad::pcut [expr {$g1 - 0.085}] $yo
    ad::pcut [expr {$g2 - 0.085}] $yh
    ad::pcut [expr {$g3 + 0.085}] $yo
    ad::pcut [expr {$g4 + 0.085}] $yh
    # S on its inverter: a flag left
    ad::pcut [expr {$cS - 0.085}] $yo

    # --- Metal1 ------------------------------------------------------------------------------------
    # rails
    foreach xx [list $m $c2 $c4 $q0 $q4 $s0] { rect m1 [expr {$xx-$t}] 0 [expr {$xx+$t}] $cn }
    foreach xx [list $m $c2 $c4 $q3 $s0]     { rect m1 [expr {$xx-$t}] $cpt [expr {$xx+$t}] $h }
    # hb: edge strap, over lo's contact, along the p strips, down to the OAI22
    set x0l [expr {$x0 - 0.13}]
    rect m1 [expr {$xhb-$t}] $cn [expr {$x0+0.13}] $crn
    rect m1 [expr {$xhb-$t}] $cn [expr {$xhb+$t}] [lindex $yhb0 1]
    set xst [expr {$x0 + 0.13 + 0.18}]
    rect m1 [expr {$xhb-$t}] [lindex $yhb0 0] [expr {$xst+0.16}] [lindex $yhb0 1]
    set xhd [expr {$q0 - 0.16}]              ;# hb's way down, under y2's contact
    rect m1 $xst [lindex $yhb 0] [expr {$xhd+0.16}] [lindex $yhb 1]
    foreach xx [list $c1 $c3] { rect m1 [expr {$xx-0.13}] [lindex $yhb 0] [expr {$xx+0.13}] $cpt }
    set yhw [list [expr {$yh-$t}] [expr {$yh+$t}]]
    rect m1 $xhd [lindex $yhw 0] [expr {$xhd+0.16}] [lindex $yhb 1]
    rect m1 $xhd [lindex $yhw 0] [expr {$g2-0.085+$t}] [lindex $yhw 1]
    rect m1 [expr {$g2-0.085-$t}] [expr {$yh-0.13}] [expr {$g2-0.085+$t}] [expr {$yh+0.13}]
    # lo: strap down from its contact at x0, along the n strips to o's inverter
    rect m1 $x0l [lindex $ylo 0] [expr {$x0l+0.16}] [expr {$bG+0.23}]
    rect m1 $x0l [lindex $ylo 0] [expr {$xl+$t}] [lindex $ylo 1]
    foreach xx [list $c1 $c3] { rect m1 [expr {$xx-$t}] $cn [expr {$xx+$t}] [lindex $ylo 1] }
    rect m1 [expr {$xl-$t}] [lindex $ylo 0] [expr {$xl+$t}] [expr {$yl+0.13}]
    # Pin pads hold a Via1 (0.21 x 0.29 of Metal1) over a Metal2 track (the
    # site pitch, 0.48): A and B at their P contacts, C at C2, D on its contact.
    # A: contact metal, wire to A2, pin pad at A2 over the track left of it
    rect m1 [expr {$xA-0.13}] [lindex $yA 0] [expr {$cA2+0.13}] [lindex $yA 1]
    set apad [list [expr {$cA2-0.22}] [expr {[lindex $yA 1]-0.29}] [expr {$cA2+0.13}] [lindex $yA 1]]
    rect m1 {*}$apad
    # B: the same at B2, 0.19 clear of C's pad corner
    rect m1 [expr {$xB-0.13}] [lindex $yB 0] [expr {$cB2+0.13}] [lindex $yB 1]
    set bpad [list [expr {$cB2-0.19}] [lindex $yB 0] [expr {$cB2+0.13}] [expr {[lindex $yB 0]+0.29}]]
    rect m1 {*}$bpad
    # C: its contact's Metal1 on G1 0.21 high (the end-caps in x), wire to C2,
    # pin pad there 0.21 high (B and A pass 0.18 below and above)
    rect m1 [expr {$xC-0.145}] [lindex $yC 0] [expr {$xC+0.145}] [expr {[lindex $yC 0]+0.21}]
    rect m1 [expr {$xC-0.145}] [lindex $yC 0] [expr {$cC2+0.13}] [lindex $yC 1]
    set cpad [list [expr {$cC2-0.20}] [lindex $yC 0] [expr {$cC2+0.13}] [expr {[lindex $yC 0]+0.21}]]
    rect m1 {*}$cpad
    # D: pin pad on its contact
    set dpad [list [expr {$xD-0.26}] [lindex $yD 0] [expr {$xD+0.22}] [lindex $yD 1]]
    rect m1 {*}$dpad
    # o: strap between its contacts, right-aligned; wire to the OAI22's o gate
    set xos [expr {$xo + 0.13 - 0.16}]
    rect m1 $xos $cn [expr {$xo+0.13}] [expr {$yoe+0.23}]
    set xoc [expr {$g1 - 0.085}]
    rect m1 $xos [expr {$yo-$t}] [expr {$xoc+0.13}] [expr {$yo+$t}]
    # x: under Z's contact along the n strip's bottom
    rect m1 [expr {$q1-0.13}] $cn [expr {$q3+0.13}] $crn
    # Z: n contact up, across hb's gate, to the p contact; pin pad on the p contact
    set xzs [expr {$q2 - $t}]
    rect m1 $xzs [expr {$tO-0.23}] [expr {$xzs+0.16}] [expr {$bO+0.07}]
    rect m1 [expr {$q1-0.13}] $yz0 [expr {$xzs+0.16}] [expr {$yz0+0.16}]
    set zpin [list [expr {$q1-0.13}] $yz0 [expr {$q1+0.13}] [expr {$bO+0.23}]]
    rect m1 {*}$zpin
    # y2: from the top of its left contact, down under the VDD contact, to q4
    set xyd [expr {$q3 - 0.13 - 0.18 - 0.16}]
    rect m1 [expr {$q0-0.13}] $crp [expr {$xyd+0.16}] $cpt
    rect m1 $xyd [lindex $y2l 0] [expr {$xyd+0.16}] $cpt
    rect m1 $xyd [lindex $y2l 0] [expr {$q4+0.13}] [lindex $y2l 1]
    # S: contact on the OAI22's S gate, wire to the inverter, pin pad there
    set xsc [expr {$g3 + 0.085}]
    rect m1 [expr {$xsc-$t}] [expr {$yo-0.13}] [expr {$xsc+$t}] [expr {$yo+0.13}]
    rect m1 [expr {$xsc-$t}] [expr {$yo-$t}] [expr {$cS-0.085+0.13}] [expr {$yo+$t}]
    set spad [list [expr {$cS-0.085-0.13}] [expr {$yo-0.29}] [expr {$cS-0.085+0.13}] [expr {$yo+$t}]]
    rect m1 {*}$spad
    # and a Via1 pad on the wire over the Metal2 track between the OAI22 and q4
    set xst2 [expr {0.48 * floor(($q4 - 0.09) / 0.48)}]
    rect m1 [expr {$xst2-0.145}] [expr {$yo-0.13}] [expr {$xst2+0.145}] [expr {$yo+$t}]
    # sb: strap between its contacts, wire to the OAI22's sb gate
    rect m1 [expr {$s1+0.13-0.16}] $cn [expr {$s1+0.13}] $cpt
    rect m1 [expr {$g4+0.085-0.13}] [lindex $yhw 0] [expr {$s1+0.13}] [lindex $yhw 1]

    # --- row frame, ports, properties ------------------------------------------------------------
    frame $W
    set rl [expr {[dict get $row rail_width] / 2.0}]
    pin Z   1 output signal {*}$zpin
    pin A   2 input  signal {*}$apad
    pin B   3 input  signal {*}$bpad
    pin C   4 input  signal {*}$cpad
    pin D   5 input  signal {*}$dpad
    pin S   6 input  signal {*}$spad
    pin VDD 7 inout power  0 [expr {$h-$rl}] $W [expr {$h+$rl}]
    pin VSS 8 inout ground 0 [expr {-$rl}] $W $rl
    cellprops $W
    finish $name
}
