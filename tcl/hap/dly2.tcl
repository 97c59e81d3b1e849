# dly2: non-inverting delay element (hap_dly2_<drive>), X = A after a delay.
#
# WHY THIS CIRCUIT (sweep: bench/dly2_sweep.tcl; full table, slow and fast
# too: reports/dly2_choice.md).  Targets at typ, slew 0.0966 ns, load
# 0.0234 pF: delay at least sg13g2_dlygate4sd3_1's (its Liberty: 0.464 rise,
# 0.480 fall), less area (at most 8 sites), less internal energy per edge
# (its Liberty: 21.1 / 20.8 fJ), a drive-1 output.  One bench, the kit cell
# from its schematic netlist (0.442 / 0.455 ns, 19.5 / 21.6 fJ):
#
#   cand  circuit (middle stages S2, S3; S1 n/p 0.30, S4 the kit's)  sites  delay r / f vs kit  E r / f fJ
#   L5    kit topology at w 0.30, L 0.50                                 8   +3 / +10 %         11.0 / 12.5
#   LN    narrow long channels, the best that fits 8 sites              8  +11 / +12 %          8.2 / 11.1
#   LP    long pmos only (S1, S2)                                       9  -24 /  -8 %          7.6 / 10.9
#   ST2   two min. devices in series, S2 and S3                         8  -23 / -19 %          9.0 / 10.4
#   ST3   three in series                                               9  +17 / +15 %         10.7 / 11.9
#   CS1   current-starved S2 (rail-gated L 0.6 in series)               9  -27 / -41 %          7.1 /  8.8
#   CS2   current-starved S2 and S3 (L 0.3 each)                        9  -28 / -13 %          7.2 /  8.7
#   E2    two stages only (long first stage)                            4  -57 / -23 %          3.4 /  7.4
#   RC0   this circuit without n2's capacitors                          8   -5 /  -7 %         10.1 / 11.1
#   RC    this circuit, schematic                                       8  +21 / +12 %         12.3 / 12.4
#   RC    this circuit, extracted (pre_layout=1)                        8  +41 / +32 %         14.6 / 15.7
#
# Four inverters in two diffusion strips a row leave about 1 um of gate
# length a row in 8 sites (3.84 um) for the slow stages.  Spent on long
# channels the kit's way, the gates are both the resistance and the load:
# at minimum width (L5, LN) the delay only just reaches the kit's, with no
# margin; the kit buys its delay with wide long gates and 20 fJ an edge.
# Series stacks and starving devices pay 0.18 um of gate spacing per device
# for less resistance than one long gate (ST3 needs 9 sites for +15 %).
# Energy is where the kit is weak, so capacitance buys the delay, and only
# where it counts: one node, n2, charged by a narrow long stage (S2), loaded
# with MOS capacitors that sit in the spare height of S3's own gate column
# and cost no width.  They turn RC0's -5 / -7 % into +21 / +12 % (schematic;
# +41 / +32 % extracted, where n2's wiring adds to them) for 2 fJ an edge.
# S3's channel is long enough to host them and short enough to hand S4 a
# clean edge: X's transition 0.117 / 0.108 ns against the kit's 0.111 /
# 0.098.  Extracted against the kit's Liberty: delay +35 / +25 %, energy
# -31 / -25 %, 8 sites (14.52 um^2 against 16.33), input 1.95 fF (kit
# inv_1: 2.87).  Works at slow (0.99 / 0.97 ns) and fast (0.42 / 0.41 ns).
#
# Circuit (cells/hap_dly2_1/hap_dly2_1.cdl), four inverters A -> n1 -> n2 -> n3 -> X:
#   S1  small inverter (input near a drive-1 pin)
#   S2  weak: narrow n, long channels -- charges n2 slowly
#   C   n2's load: MOS capacitors (gate n2 over diffusion tied to the rail,
#       an nmos on VSS and a pmos on VDD) under S3's own gate column
#   S3  long-channel inverter that squares n2's slow ramp up again
#   S4  the kit's drive-1 output inverter (n 0.74, p 1.12)
#
# Layout, left to right (n row below, p row above, gate columns vertical):
#
#   n1 |S1| rail |S2| n2  ::  n3 |S3+C| rail |S4| X
#
# two diffusion strips a row, each pair of stages sharing its rail contact.
# Column S3+C holds four diffusions under one long gate: C's nmos at the VSS
# rail, S3's nmos above it, S3's pmos, C's pmos at the VDD rail.  The
# capacitors' two sides go to their rail (left: own strap; right: the shared
# rail contact), S3's drains (n3) sit between them.  Metal1 only:
#   n1  full strap at its column, one track right to S2's gate
#   A   a pad on a flag right of S1's gate, above n1's track
#   n2  full strap; crosses n3's strap under it in poly (a poly contact on
#       the strap, a poly run to S3's gate column)
#   n3  strap between S3's drains, one track right to a flag on S4's gate
#   X   strap between S4's drains
# Rail contacts are short, at the rail side, so the tracks pass over them.

# Sizing (microns; l = channel length, 0.13 unless given): S2's nmos at the
# minimum width (0.15, a dog-bone), its pmos 0.30 (about 2.5 times weaker a
# micron, so n2 rises about as fast as it falls), both 0.60 long.  S3 0.30 /
# 0.40 at 0.30.  C: nmos 0.45 (the height left below S3's nmos, NW.d), pmos
# 0.30 -- the nmos capacitor's charge is paid on n2's rise, the pmos's on its
# fall, which also pays for n1 and n3.  l2 + l3 = 0.90 of the 0.97 the two
# strips leave in 8 sites with Activ 0.11 from the cell edges (as the kit's
# cells keep it).
namespace eval hap {
    variable dly2_sizes {
        1 {wn1 0.30 wp1 0.30  wn2 0.15 wp2 0.30 l2 0.60
           wn3 0.30 wp3 0.40 l3 0.30  wcn 0.45 wcp 0.30
           wn4 0.74 wp4 1.12 sites 8}
    }
}

# Poly contact whose Metal1 takes its end-cap in y (0.16 wide in x): for the
# contacts that sit in a column between two vertical straps.
proc hap::polycontact_y {x y} {
    rect poly [expr {$x-0.15}] [expr {$y-0.15}] [expr {$x+0.15}] [expr {$y+0.15}]
    rect m1   [expr {$x-0.08}] [expr {$y-0.13}] [expr {$x+0.08}] [expr {$y+0.13}]
    rect pc   [expr {$x-0.08}] [expr {$y-0.08}] [expr {$x+0.08}] [expr {$y+0.08}]
}

# Contact of a rail column redrawn: the generated contacts (and their Metal1)
# cleared over x1..x2 and y1..y2, the diffusion given back, one short
# contact cy1..cy2 at x with its strap to the rail at y = ry.
proc hap::rail_contact {diff x x1 x2 y1 y2 cy1 cy2 ry} {
    uncontact $diff $x1 $x2 $y1 $y2
    diffcontact [expr {$diff eq "ndiff" ? "ndc" : "pdc"}] $x $cy1 $cy2
    rect m1 [expr {$x-0.08}] [expr {min($cy1, $ry)}] [expr {$x+0.08}] [expr {max($cy2, $ry)}]
}

proc hap::gen_dly2 {name drive} {
    variable row
    variable nfet
    variable pfet
    variable dly2_sizes
    dict with dly2_sizes $drive {}
    set site [dict get $row site]
    set h    [dict get $row height]
    set W    [expr {$sites * $site}]

    fresh_cell $name

    # --- vertical plan (microns) -------------------------------------------
    # n gates keep 0.30 from the tap's pSD (pSD.j): devices start at yn;
    # p gates keep 0.30 inside the pMOS pSD band (pSD.i): devices end at ypt
    set yn  0.48
    set ypt 3.30
    set gap 0.21                           ;# Activ to Activ (Act.b)
    set y3n [expr {$yn + $wcn + $gap}]     ;# S3's nmos above C's
    set y3p [expr {$ypt - $wp4}]           ;# S3's pmos level with S4's bottom
    set ycp [expr {$ypt - $wcp}]           ;# C's pmos at the VDD rail
    set nwd [expr {[dict get $row nwell_ybot] - 0.31}]   ;# n Activ top (NW.d)
    if {$y3n + $wn3 > $nwd + 1e-6} { error "dly2: S3's nmos reaches the NWell" }
    if {$y3p + $wp3 + $gap > $ycp + 1e-6} { error "dly2: S3's and C's pmos overlap" }
    # channel between the rows: S4's diffusions (and S3's) bound it
    set ntop [expr {max($yn + $wn4, $y3n + $wn3)}]
    set pbot $y3p
    # poly contacts keep 0.14 from Activ (Cnt.e): centres 0.22 off it
    set ya 1.45                            ;# n1 track, S2's gate contact
    set yA 2.10                            ;# A's contact (pad 1.85..2.35)
    set yb 1.90                            ;# n2's poly run
    set yc [expr {$ntop + 0.22}]           ;# n3 track, S4's gate contact
    if {$yc + 0.22 > $pbot + 1e-6} { error "dly2: no room for S4's gate contact" }
    if {$yb - 0.08 - 0.07 < $ntop - 1e-6 || $yb + 0.08 + 0.07 > $pbot + 1e-6} {
        error "dly2: n2's poly run crowds S3's diffusion"
    }

    # --- columns (x) --------------------------------------------------------
    # contact centre to gate edge: 0.19 (Cnt.f 0.11 + half contact), 0.22 beside
    # a narrow device (its dog-bone keeps 0.07 from the gate, Gat.d)
    set s2 [expr {min($wn2, $wp2) < 0.30 - 1e-6 ? 0.22 : 0.19}]
    set s3 [expr {min($wn3, $wp3, $wcn, $wcp) < 0.30 - 1e-6 ? 0.22 : 0.19}]
    set span [expr {0.15 + 0.19 + 0.13 + 0.19 + $s2 + $l2 + $s2 + 0.15 + $gap \
                    + 0.15 + $s3 + $l3 + $s3 + 0.19 + 0.13 + 0.19 + 0.15}]
    # equal margins to the cell edges; the kit's cells keep Activ 0.11 in
    set e [snap [expr {($W - $span) / 2.0}]]
    if {$e < 0.11 - 1e-6} { error "dly2: [format %.3f $span] um of diffusion in a $W um cell" }
    set xn1 [expr {$e + 0.15}]
    set c1  [expr {$xn1 + 0.19 + 0.065}]
    set r1  [expr {$c1 + 0.065 + 0.19}]
    set c2  [expr {$r1 + $s2 + $l2 / 2.0}]
    set xn2 [expr {$c2 + $l2 / 2.0 + $s2}]
    set xn3 [expr {$xn2 + 0.15 + $gap + 0.15}]
    set c3  [expr {$xn3 + $s3 + $l3 / 2.0}]
    set r2  [expr {$c3 + $l3 / 2.0 + $s3}]
    set c4  [expr {$r2 + 0.19 + 0.065}]
    set xX  [expr {$c4 + 0.065 + 0.19}]

    # --- devices from the kit's generator -------------------------------------
    fet $nfet $wn1 $c1 $yn
    fet $pfet $wp1 $c1 [expr {$ypt - $wp1}]
    fet $nfet $wn2 $c2 $yn $l2
    fet $pfet $wp2 $c2 [expr {$ypt - $wp2}] $l2
    fet $nfet $wcn $c3 $yn $l3
    fet $nfet $wn3 $c3 $y3n $l3
    fet $pfet $wp3 $c3 $y3p $l3
    fet $pfet $wcp $c3 $ycp $l3
    fet $nfet $wn4 $c4 $yn
    fet $pfet $wp4 $c4 $y3p
    # the generator's terminal labels would become net names
    box -1 -1 [expr {$W+1}] [expr {$h+1}]
    erase labels

    # --- diffusion and contact fix-ups ---------------------------------------
    set rl [expr {[dict get $row rail_width] / 2.0}]
    set cn  [expr {$yn + 0.07}];  set crn [expr {$cn + 0.16}]     ;# short contacts
    set cpt [expr {$ypt - 0.07}]; set crp [expr {$cpt - 0.16}]
    # rail column 1 (S1|S2): n side spans S2's dog-bone ear, p side S2's own
    # (0.19-spaced) contact; both redrawn as one short contact at r1
    set ear [expr {$yn + $wn2 / 2.0 - 0.15}]
    rail_contact ndiff $r1 [expr {$r1-0.13}] [expr {$r1+0.13}] [expr {min($ear, $yn)}] \
        [expr {$yn + $wn1}] $cn $crn 0
    rail_contact pdiff $r1 [expr {$r1-0.13}] [expr {$r1+0.16}] [expr {$ypt - min($wp1, $wp2)}] \
        $ypt $crp $cpt $h
    # what is left of S2's dog-bone ear below S1's nmos would sit 0.04 from
    # S1's gate end (Gat.d); the contact it carried is gone, so is the ear
    if {$ear < $yn} {
        setbox [expr {$c1 + 0.065}] $ear [expr {$r1 + 0.15}] $yn
        erase ndiff
    }
    # n2, p side: S2's pmos put its contact 0.19 from the gate; move it to xn2
    # beside the nmos's dog-bone contact so that one straight strap joins them
    clear_contact pdiff [expr {$xn2-0.16}] [expr {$xn2+0.10}] [expr {$ypt-$wp2}] $ypt
    rect pdiff [expr {$xn2-0.16}] [expr {$ypt-$wp2}] [expr {$xn2+0.15}] $ypt
    diffcontact pdc $xn2 [expr {$ypt - $wp2 + 0.07}] $cpt
    # rail column 2 (S3+C|S4): every generated contact cleared, one short one
    rail_contact ndiff $r2 [expr {$r2-0.13}] [expr {$r2+0.13}] $yn [expr {$y3n + $wn3}] $cn $crn 0
    rail_contact pdiff $r2 [expr {$r2-0.13}] [expr {$r2+0.13}] $y3p $ypt $crp $cpt $h
    # S4's source diffusion reaches 0.04 from S3+C's gate where that gate runs
    # over field between C and S3: keep it 0.07 off there (Gat.d)
    set g3r [expr {$c3 + $l3 / 2.0}]
    setbox $g3r [expr {$yn + $wcn}] [expr {$g3r + 0.07}] $y3n
    erase ndiff
    setbox $g3r [expr {$y3p + $wp3}] [expr {$g3r + 0.07}] $ycp
    erase pdiff
    # and S3's nmos source, above S4's nmos, 0.07 off S4's gate end
    if {$y3n + $wn3 > $yn + $wn4} {
        setbox [expr {$c4 - 0.065 - 0.07}] [expr {$yn + $wn4}] [expr {$c4 - 0.065}] [expr {$y3n + $wn3}]
        erase ndiff
    }

    # --- poly: gate columns, contacts, n2's run -----------------------------------
    # S1 and S4: plain columns between their n and p gates
    rect poly [expr {$c1-0.065}] [expr {$yn+$wn1}] [expr {$c1+0.065}] [expr {$ypt-$wp1}]
    rect poly [expr {$c4-0.065}] [expr {$yn+$wn4}] [expr {$c4+0.065}] $y3p
    # S2: only a 0.16 strip across the channel, clear of n2's poly contact
    rect poly [expr {$c2-0.08}] [expr {$yn+$wn2}] [expr {$c2+0.08}] [expr {$ypt-$wp2}]
    # S3+C: one long gate over all four diffusions and the gaps between
    rect poly [expr {$c3-$l3/2.0}] [expr {$yn+$wcn}] [expr {$c3+$l3/2.0}] $ycp
    # A: contact on a flag right of S1's gate (n1's strap is left of it)
    set xA [expr {$c1 + 0.115}]
    polycontact_y $xA $yA
    # n1 lands on S2's gate strip
    polycontact $c2 $ya
    # n2: poly contact on its own strap, poly run under n3's strap to S3+C
    polycontact_y $xn2 $yb
    rect poly $xn2 [expr {$yb-0.08}] $c3 [expr {$yb+0.08}]
    # n3: contact on a flag left of S4's gate, 0.18 clear of S3+C's gate
    set xg [expr {$g3r + 0.18 + 0.15}]
    polycontact_y $xg $yc
    rect poly $xg [expr {$yc-0.15}] $c4 [expr {$yc+0.15}]

    # --- Metal1 ------------------------------------------------------------------
    set t 0.08                                    ;# half track / strap
    # n1: strap from S1's n drain to its p drain, track to S2's gate
    rect m1 [expr {$xn1-$t}] $cn [expr {$xn1+$t}] $cpt
    rect m1 [expr {$xn1-$t}] [expr {$ya-$t}] [expr {$c2+0.13}] [expr {$ya+$t}]
    # A: a pad for the router's Via1 (0.21 x 0.29 of Metal1 wanted)
    set apad [list [expr {$xA-0.105}] [expr {$yA-0.25}] [expr {$xA+0.105}] [expr {$yA+0.25}]]
    rect m1 {*}$apad
    # n2: strap from S2's n drain (dog-bone contact) to its p drain
    rect m1 [expr {$xn2-$t}] [expr {$yn + $wn2/2.0 - 0.08}] [expr {$xn2+$t}] $cpt
    # n3: strap between S3's drains, track to S4's gate flag
    set cn3 [expr {$y3n + 0.07}]
    set cp3 [expr {$y3p + $wp3 - 0.07}]
    rect m1 [expr {$xn3-$t}] $cn3 [expr {$xn3+$t}] $cp3
    rect m1 [expr {$xn3-$t}] [expr {$yc-$t}] [expr {$xg+$t}] [expr {$yc+$t}]
    # C's outer sides: straight to their rails
    rect m1 [expr {$xn3-$t}] 0 [expr {$xn3+$t}] [expr {$yn + $wcn - 0.07}]
    rect m1 [expr {$xn3-$t}] [expr {$ycp + 0.07}] [expr {$xn3+$t}] $h
    # X: strap between S4's drains
    set xpin [list [expr {$xX-$t}] $cn [expr {$xX+$t}] $cpt]
    rect m1 {*}$xpin

    # --- row frame, ports, properties ------------------------------------------------
    frame $W
    pin X   1 output signal {*}$xpin
    pin A   2 input  signal {*}$apad
    pin VDD 3 inout power  0 [expr {$h-$rl}] $W [expr {$h+$rl}]
    pin VSS 4 inout ground 0 [expr {-$rl}] $W $rl
    cellprops $W
    finish $name
}
