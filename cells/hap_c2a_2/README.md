# hap_c2a_2 — asymmetric C-element, drive 2

Z rises when A = P = 1, falls when A = 0 whatever P is, and holds otherwise:
A is the symmetric input, P acts on Z's rising edge only.  Pins Z A P VDD VSS
(Metal1), one sg13g2_stdcell row, 7 sites (3.36 x 3.78 um).  Its nearest kit
neighbour is the same function from kit gates, sg13g2_o21ai_1 + sg13g2_inv_2 (9 sites), Z = A.(P + Z) with
o21ai's output fed through the inverter back to its A2.

| view | file |
|---|---|
| circuit, by hand | hap_c2a_2.cdl |
| abstract (from Magic) | hap_c2a_2.lef |
| behaviour + specify (delays from the Liberty) | hap_c2a_2.v |
| timing and power | ../../libs.ref/hapcel/lib/hapcel_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib |
| layout | drawn by `hap::cell c2a -drive 2` (tcl/hap/c2a.tcl); GDS from `hap::views` |

## Circuit

    zb = NOT( A.(P + Z) )      Z = NOT zb

A static core: pull-down nA in series with (nP ∥ nZ), pull-up pA ∥ (pP in
series with pZ), then the output inverter.  The state is held by
full-strength stacks, so no input edge fights a keeper.  nA sits at the rail
so the core shares its VSS contact with the inverter; nP is next to zb, so
when P is the last input up it discharges zb alone.  Sizes: core n 0.80 / p 0.80 um; output inverter two fingers of n 0.96 / p 1.24 um, 2.6x drive 1's pull-down and 2.2x its pull-up, so its delay grows with load under half as fast as drive 1's (spec.tcl targets: at most 0.55x); L = 0.13 um.

In the Liberty, A→Z has a rising and a falling arc (the fall under P low and
under P high, each a `when` group, and a default group), P→Z a rising arc
only: P's falling edge never moves Z, and its energy is the input pin's.

## Figures

<!-- BEGIN FIGURES: scripts/datasheet.tcl writes this part; do not edit -->
<!-- END FIGURES -->

## Layout

Gate columns P, Z, A, then the inverter, the n and p strips sharing them:

    n:  m |P| zb |Z| m  |A| VSS |I| Z
    p: VDD|P| k  |Z| zb |A| VDD |I| Z

Metal1 only.  Z reaches its gate between zb's n and p contacts, so zb's
halves meet in a ring round the left end of the cell and come down to a flag
on the inverter's gate.  P and A are bars of Metal1 as tall as what is free, so
a router's Via1 lands anywhere on them.  Taps in the cell under both rails;
pSD and NWell bands as the kit's cells draw them, so it abuts them either way.
