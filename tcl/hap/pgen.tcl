# pgen: XOR-loopback pulse generator (hap_pgen_<drive>), Z = A xor B', B'
# being B through the cell's own delay chain.  At rest A = B and Z = 0; an
# event on A raises Z, and Z falls once B's answering event has passed the
# chain: the chain sets the pulse's shortest width (a user adds hap_dly2_1
# in B's path for more).
#
# Circuit (cells/hap_pgen_1/hap_pgen_1.cdl), 14 devices:
#   chain  B -> n1 -> bd: a long-channel inverter (slow), then a short one
#          that squares n1's ramp into a clean edge for the XOR
#   XOR    nr = NOR(A, bd), Z = NOT(A.bd + nr), static: the NOR, then an
#          AOI21 whose pull-down is A.bd (A at Z) beside nr, whose pull-up
#          is (A || bd) in series with nr
#
# Layout, left to right (n strips below, p strips above; one gate column a
# device pair; |x| a gate, || a diffusion break):
#
#   n:  n1 |B| VSS |n1g| bd  ||  VSS |bd| nr |A| VSS  ||  Z |A| m  |bd| VSS |nr| Z
#   p:  n1 |B| VDD |n1g| bd  ||  nr  |bd| k  |A| VDD  ||  p |A| VDD |bd| p   |nr| Z
#          c1        c2             c3      c4              c5      c6       c7
#       chain (B: l 0.30)        NOR: MN4 MN3 / MP4 MP3  AOI21: MN5 MN6 MN7 / MP5 MP6 MP7
#
# Why this order.  The p side sets the width: the chain, the NOR's series
# pair and the AOI's pull-up cannot share one diffusion (its graph has six
# odd nodes), so two breaks (0.89 between gates, 0.38 with a shared
# contact).  Of the orders that need no more, this one routes in Metal1 in
# one plane:
#   - Z's n and p contacts meet only at the right edge (its strap is the
#     pin); MN5's drain at c5's left joins it along the top of the n strip,
#     over m (never contacted) and a short VSS contact.  An order with Z's
#     contacts together mid-cell walls the channel: A, bd and nr would all
#     have to cross it.
#   - nr has contacts on both strips (MP4 left of c3, MN3/MN4 right of it)
#     and its gate at c7: one track from c3's left to a flag on c7, the n
#     contact rising to it, the p contact's strap coming down.  bd crosses
#     that wall in c3's own gate: a contact below the track on a flag left of
#     c3 (from the chain), one above it right of c3 (on to c6).  Above the
#     NOR bd runs along the p strip's bottom (over k), away from nr's track.
#   - A's gates face each other across the second break: one poly bridge
#     joins them, A's pin pad sits on it in the break.
#   - the chain sits at the left, so n1 is the cell's leftmost inner node
#     driving a gate, the one scripts/damage.py cuts.
# Metal1 in the channel (tracks 0.16, 0.18 apart; poly contacts 0.14 from
# diffusion): y_lo (bd from the chain, A), y_nr (nr; n1 in the chain), y_bd
# (bd to c3's right flag and c6), B's pad above n1's track on c1, Z's wire
# along the AOI's n strip top, p's along its p strip bottom.  Every rail
# contact a wire passes over or under is short, at the rail side.
#
# Sizes (microns; l = 0.13 unless given), and why:
#   chain   B: n 0.30, p 0.40, l 0.30; n1g: n 0.30, p 0.40.  The CDL's first
#           draft (B: n 0.15 with a dog-bone contact, l 0.40) does not fit
#           11 sites: the columns above take exactly 5.28 um with l 0.30 and
#           no dog-bone (0.30 is the narrowest device without one).
#           p 0.40 (not 0.30) evens n1's slow rise with its fall: B -> bd
#           124 / 167 ps instead of about 137 / 181 (extracted, typ), the
#           middle of the 100-200 ps wanted.
#   NOR     n 0.58, p 1.12.  A's two-stage arcs (bd = 0: A -> nr -> Z) go
#           through it, and nr here carries a 2.8 um track (the kit's
#           xor2_1 keeps its net short): at the kit's 0.55 / 1.00 they
#           were 139 / 140 ps against its 132 / 135.  0.58 is the most n
#           that leaves A's contact and nr's track under bd's contact on
#           c6 (y_lo, y_nr, y_bd above); p 1.12 is the AOI's own height.
#   AOI21   n 0.74, p 1.12: the kit's drive-1 output (inv_1, xor2_1).
#
# Extracted (Magic, pre_layout=1), typ, input slew 0.0186 ns, load 10 fF;
# A -> Z from sim/energy.tcl (the kit's xor2_1 + dlygate4sd3_1 on the same
# bench), B -> bd from a throwaway bench on the inner node:
#   arc                          hap_pgen_1   kit xor2_1
#   A rise -> Z fall   (B = 1)     80.9 ps      84.9 ps
#   A fall -> Z rise   (B = 1)    106.4        110.8
#   A fall -> Z fall   (B = 0)    133.6        132.4
#   A rise -> Z rise   (B = 0)    139.2        134.6
#   B rise / fall -> bd           124 / 167
#   B -> Z                        243 - 325    508 - 576 (with dlygate4sd3_1)
# The last A arc is the one the kit's xor2_1 wins: the CDL puts A's nmos at
# Z (MN5), so Z also charges m through it when A rises with bd low; the kit
# has B there.  The kit's order (MN5 and MN6 swapped, a change of topology)
# gives 134.9 ps on that arc but 89.4 and 113.1 on the B = 1 arcs (same
# extraction, gates swapped).  Energy per full cycle 78.6 fJ (kit pair: 115.0).
# Slow corner: A -> Z 130 - 217 ps (kit 135 - 211), B -> bd 199 / 264.
namespace eval hap {
    variable pgen_sizes {
        1 {wn1 0.30 wp1 0.40 l1 0.30
           wnn 0.58 wpn 1.12  wno 0.74 wpo 1.12 sites 11}
    }
}

# Contact centre to the edge of the gate it sits beside (Cnt.f 0.11 + half a
# contact), the diffusion beyond an end contact (half a contact + Cnt.c), and
# the space between two strips (Act.b).
namespace eval hap::pg {
    variable cg 0.19
    variable ce 0.15
    variable gap 0.21
    variable edge 0.11   ;# Activ to the cell edge, as the kit's cells keep it
}

# Gate centres and contact positions along x, from the left edge: a dict
# c1..c7 (gates) and x0 xr1 xb x3l x34 x4r x5l x56 x67 xz (contacts).
proc hap::pg::columns {l1} {
    variable cg; variable ce; variable gap; variable edge
    set g 0.065
    set p [expr {$cg + 2*$g + $cg}]          ;# contact to contact across a gate
    set brk [expr {2*$ce + $gap}]           ;# contact to contact across a break
    set d [dict create]
    set x [expr {$edge + $ce}]
    dict set d x0 $x
    dict set d c1 [expr {$x + $cg + $l1/2.0}]
    set x [expr {$x + $cg + $l1 + $cg}]
    dict set d xr1 $x
    foreach {gate contact} {c2 xb - x3l c3 x34 c4 x4r - x5l c5 x56 c6 x67 c7 xz} {
        if {$gate eq "-"} {
            set x [expr {$x + $brk}]
        } else {
            dict set d $gate [expr {$x + $cg + $g}]
            set x [expr {$x + $p}]
        }
        dict set d $contact $x
    }
    dict set d right [expr {$x + $ce + $edge}]
    return $d
}

# One strip's source/drain diffusion painted back between and beyond its
# gates (after the generated contacts were cleared): GATES {centre half-length}.
proc hap::pg::strip {diff gates y1 y2} {
    variable cg; variable ce
    set ext [expr {$cg + $ce}]
    lassign [lindex $gates 0] c h
    hap::rect $diff [expr {$c-$h-$ext}] $y1 [expr {$c-$h}] $y2
    foreach a [lrange $gates 0 end-1] b [lrange $gates 1 end] {
        lassign $a ca ha; lassign $b cb hb
        hap::rect $diff [expr {$ca+$ha}] $y1 [expr {$cb-$hb}] $y2
    }
    lassign [lindex $gates end] c h
    hap::rect $diff [expr {$c+$h}] $y1 [expr {$c+$h+$ext}] $y2
}

proc hap::gen_pgen {name drive} {
    variable row
    variable nfet
    variable pfet
    variable pgen_sizes
    dict with pgen_sizes $drive {}
    set site [dict get $row site]
    set h    [dict get $row height]
    set W    [expr {$sites * $site}]
    set x [pg::columns $l1]
    dict with x {}
    if {$right > $W + 1e-6} { error "pgen: [format %.3f $right] um of devices in $sites sites" }

    fresh_cell $name

    # --- vertical plan (microns) -------------------------------------------
    set yn  0.48                          ;# n devices start (pSD.j), as the other cells
    set ypt 3.30                          ;# p devices end (pSD.i)
    set nw  [dict get $row nwell_ybot]
    if {$yn + max($wn1, $wnn, $wno) > $nw - 0.31 + 1e-6} { error "pgen: n strip reaches the NWell (NW.d)" }
    if {$ypt - max($wp1, $wpn, $wpo) < $nw + 0.31 - 1e-6} { error "pgen: p strip leaves the NWell (NW.c)" }
    set cn  [expr {$yn + 0.07}]           ;# contact bars keep 0.07 inside diffusion
    set cpt [expr {$ypt - 0.07}]
    set crn [expr {$cn + 0.16}]           ;# short contacts: one cut, at the rail side
    set crp [expr {$cpt - 0.16}]
    set tc [expr {$yn + $wn1}];  set bc [expr {$ypt - $wp1}]    ;# chain strips
    set tn [expr {$yn + $wnn}];  set bp [expr {$ypt - $wpn}]    ;# NOR strips
    set tno [expr {$yn + $wno}]; set bpo [expr {$ypt - $wpo}]   ;# AOI21 strips
    # channel levels: a poly contact keeps 0.14 from diffusion (Cnt.e), its
    # Metal1 is 0.16 high (0.26 on a _y contact), wires are 0.16 and 0.18 apart
    set y_lo [expr {$tn + 0.22}]          ;# bd's contact from the chain; A's contact
    set y_nr [expr {$y_lo + 0.34}]        ;# nr over the NOR (n1 in the chain)
    set y_bd [expr {min($bp, $bpo) - 0.22}]   ;# bd's contacts on c3 and c6
    set y_zw [expr {$tno - 0.15}]         ;# Z's wire along the AOI's n strip
    set y_b  [expr {$y_nr + 0.08 + 0.18 + 0.13}]  ;# B's contact on c1
    set y_pw [expr {$bpo + 0.15}]         ;# p's wire, bd's over the NOR: strip bottoms
    if {$y_bd - 0.08 < $y_nr + 0.08 + 0.18 - 1e-6} { error "pgen: no room for bd above nr" }
    if {$y_nr - 0.13 < $y_zw + 0.08 + 0.18 - 1e-6} { error "pgen: nr's flag on c7 crowds Z's wire" }
    if {$y_b + 0.08 + 0.14 > $bc + 1e-6} { error "pgen: B's contact crowds the chain's p strip" }
    if {abs($bp - $bpo) > 1e-6} { error "pgen: bd's wire over the NOR wants its p strip level with the AOI's" }

    # --- devices from the kit's generator ------------------------------------
    set cols [list c1 $wn1 $wp1 $l1  c2 $wn1 $wp1 {}  c3 $wnn $wpn {}  c4 $wnn $wpn {} \
                   c5 $wno $wpo {}  c6 $wno $wpo {}  c7 $wno $wpo {}]
    foreach {c wn wp l} $cols {
        fet $nfet $wn [dict get $x $c] $yn $l
        fet $pfet $wp [dict get $x $c] [expr {$ypt - $wp}] $l
    }
    # the generator's labels would become net names; its contacts and their
    # Metal1 are all redrawn below (short ones at the rails, none on k and m)
    box -1 -1 [expr {$W+1}] [expr {$h+1}]
    erase labels
    erase ndc
    erase pdc
    erase m1
    set g 0.065
    set hl1 [expr {$l1 / 2.0}]
    pg::strip ndiff [list [list $c1 $hl1] [list $c2 $g]] $yn $tc
    pg::strip pdiff [list [list $c1 $hl1] [list $c2 $g]] $bc $ypt
    pg::strip ndiff [list [list $c3 $g] [list $c4 $g]] $yn $tn
    pg::strip pdiff [list [list $c3 $g] [list $c4 $g]] $bp $ypt
    pg::strip ndiff [list [list $c5 $g] [list $c6 $g] [list $c7 $g]] $yn $tno
    pg::strip pdiff [list [list $c5 $g] [list $c6 $g] [list $c7 $g]] $bpo $ypt

    # --- contacts ------------------------------------------------------------
    # full height where nothing passes, short at the rail side where a wire does
    foreach xx [list $x0 $xr1 $xb] {                        ;# chain: n1, rails, bd
        diffcontact ndc $xx $cn [expr {$tc - 0.07}]
        diffcontact pdc $xx [expr {$bc + 0.07}] $cpt
    }
    diffcontact ndc $x3l $cn [expr {$tn - 0.07}]            ;# NOR: VSS
    diffcontact ndc $x34 $cn [expr {$tn - 0.07}]            ;#      nr
    diffcontact ndc $x4r $cn $crn                           ;#      VSS, A's pad above
    diffcontact pdc $x3l [expr {$bp + 0.07}] $cpt           ;#      nr (k not contacted)
    diffcontact pdc $x4r $crp $cpt                          ;#      VDD, bd's wire below
    diffcontact ndc $x5l $cn [expr {$tno - 0.07}]           ;# AOI21: Z (m not contacted)
    diffcontact ndc $x67 $cn $crn                           ;#        VSS, Z's wire above
    diffcontact ndc $xz  $cn [expr {$tno - 0.07}]           ;#        Z
    diffcontact pdc $x5l [expr {$bpo + 0.07}] $cpt          ;#        p
    diffcontact pdc $x56 $crp $cpt                          ;#        VDD, p's wire below
    diffcontact pdc $x67 [expr {$bpo + 0.07}] $cpt          ;#        p
    diffcontact pdc $xz  [expr {$bpo + 0.07}] $cpt          ;#        Z

    # --- poly: gate columns, contacts, A's bridge ---------------------------------
    foreach {c wn wp l} $cols {
        set cx [dict get $x $c]
        set hl [expr {$l eq "" ? $g : $l / 2.0}]
        rect poly [expr {$cx-$hl}] [expr {$yn+$wn}] [expr {$cx+$hl}] [expr {$ypt-$wp}]
    }
    polycontact_y $c1 $y_b                     ;# B, above n1's track
    set xn1g [expr {$c2 - 0.085}]              ;# n1: flag left of c2 (bd's strap right)
    polycontact_y $xn1g $y_nr
    # bd crosses nr's track in c3's own gate: a contact below it on a flag
    # left of c3 (from the chain), one above it right of c3 (on to c6); nr's
    # p strap between them keeps to the left of its contact
    set xbl [expr {$c3 - 0.135}]
    polycontact $xbl $y_lo
    set xbh [expr {$c3 + 0.085}]
    polycontact $xbh $y_bd
    set xb6 [expr {$c6 - 0.06}]                ;# nudged left, 0.18 clear of c7's flag (Gat.b)
    polycontact $xb6 $y_bd
    set xnr7 [expr {$c7 - 0.085}]              ;# nr: flag left of c7 (Z's strap right)
    polycontact_y $xnr7 $y_nr
    # A: contact in the break on a pad joined to c4, a bridge to c5 0.07 over
    # the AOI's n strip (Gat.d)
    set xa [expr {$x4r + 0.07}]
    polycontact $xa $y_lo
    rect poly $c4 [expr {$y_lo-0.15}] $xa [expr {$y_lo+0.15}]
    set yab [expr {$tno + 0.07}]
    rect poly $xa $yab $c5 [expr {$yab + 0.13}]

    # --- Metal1 --------------------------------------------------------------------
    set t 0.08
    # rails: short contacts strap straight out
    foreach xx [list $xr1 $x3l $x4r $x67] { rect m1 [expr {$xx-$t}] 0 [expr {$xx+$t}] $cn }
    foreach xx [list $xr1 $x4r $x56]      { rect m1 [expr {$xx-$t}] $cpt [expr {$xx+$t}] $h }
    # n1: strap, track to c2's flag
    rect m1 [expr {$x0-$t}] $cn [expr {$x0+$t}] $cpt
    rect m1 [expr {$x0-$t}] [expr {$y_nr-$t}] $xn1g [expr {$y_nr+$t}]
    # B: pad for the router's Via1 (0.19 via wants 0.21 x 0.29 of Metal1),
    # 0.18 clear of n1's strap
    set bpad [list [expr {$c1-0.08}] [expr {$y_b-0.13}] [expr {$c1+0.13}] [expr {$y_b+0.37}]]
    rect m1 {*}$bpad
    # bd: strap; low track to c3's left flag; from c3's right flag up to the
    # NOR's p strip, along its bottom (away from nr), down in the break, on to c6
    rect m1 [expr {$xb-$t}] $cn [expr {$xb+$t}] $cpt
    rect m1 [expr {$xb-$t}] [expr {$y_lo-$t}] $xbl [expr {$y_lo+$t}]
    set xbv [expr {$x3l + 0.13 + 0.18 + $t}]  ;# 0.18 clear of nr's p contact
    set xbd [expr {$x5l - 0.13 - 0.18 - $t}]  ;# 0.18 clear of p's contact
    rect m1 [expr {$xbv-$t}] [expr {$y_bd-$t}] [expr {$xbv+$t}] [expr {$y_pw+$t}]
    rect m1 [expr {$xbv-$t}] [expr {$y_pw-$t}] [expr {$xbd+$t}] [expr {$y_pw+$t}]
    rect m1 [expr {$xbd-$t}] [expr {$y_bd-$t}] [expr {$xbd+$t}] [expr {$y_pw+$t}]
    rect m1 [expr {$xbd-$t}] [expr {$y_bd-$t}] $xb6 [expr {$y_bd+$t}]
    # nr: p strap down (left-aligned on its contact, clear of bd's), n strap
    # up, one track to c7's flag
    rect m1 [expr {$x3l-0.13}] [expr {$y_nr-$t}] [expr {$x3l-0.13+0.16}] $cpt
    rect m1 [expr {$x34-$t}] $cn [expr {$x34+$t}] [expr {$y_nr+$t}]
    rect m1 [expr {$x3l-0.13}] [expr {$y_nr-$t}] $xnr7 [expr {$y_nr+$t}]
    # A: pad in the break, 0.18 clear of the short VSS contact below, nr's
    # track above and Z's contact to the right
    set apad [list [expr {$x4r-0.06}] [expr {$crn+0.18}] [expr {$x5l-0.13-0.18}] [expr {$y_nr-$t-0.18}]]
    rect m1 {*}$apad
    # Z: along the n strip's top, strap at the right edge
    rect m1 [expr {$x5l-0.13}] [expr {$y_zw-$t}] [expr {$xz+0.13}] [expr {$y_zw+$t}]
    set zpin [list [expr {$xz-$t}] $cn [expr {$xz+$t}] $cpt]
    rect m1 {*}$zpin
    # p: along the p strip's bottom
    rect m1 [expr {$x5l-0.13}] [expr {$y_pw-$t}] [expr {$x67+0.13}] [expr {$y_pw+$t}]

    # --- row frame, ports, properties ------------------------------------------------
    frame $W
    set rl [expr {[dict get $row rail_width] / 2.0}]
    pin Z   1 output signal {*}$zpin
    pin A   2 input  signal {*}$apad
    pin B   3 input  signal {*}$bpad
    pin VDD 4 inout power  0 [expr {$h-$rl}] $W [expr {$h+$rl}]
    pin VSS 5 inout ground 0 [expr {-$rl}] $W $rl
    cellprops $W
    finish $name
}
