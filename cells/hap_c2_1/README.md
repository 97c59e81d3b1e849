# hap_c2_1 — symmetric 2-input Muller C-element, drive 1

Z takes the inputs' value when A = B and holds it while they differ.  Pins
Z A B VDD VSS (Metal1), one sg13g2_stdcell row: 8 sites, the width of
sg13g2_xor2_1 (also 8 sites, 10 devices, Metal1 only).  Its nearest kit
neighbour is the same function from kit gates: 2 sg13g2_a21oi_1 + 2
sg13g2_inv_1 (16 sites).

| view | file |
|---|---|
| circuit, by hand | hap_c2_1.cdl |
| abstract (from Magic) | hap_c2_1.lef |
| behaviour + specify (delays from the Liberty) | hap_c2_1.v |
| timing and power | ../../libs.ref/hapcel/lib/hapcel_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib |
| layout | drawn by `hap::cell c2 -drive 1` (tcl/hap/c2.tcl); GDS from `hap::views` |

## Circuit

    zb = NOT( A.B + Z.(A+B) )      Z = NOT zb

A static mirror-majority core (5 n + 5 p) and an output inverter: the state is
held by full-strength stacks, so no input edge fights a keeper.  Core n 0.50 um,
p 0.80 um; inverter n 0.74 um (as sg13g2_inv_1), p 0.96 um; L = 0.13 um.

## Figures

The kit-gate C-element is 2 sg13g2_a21oi_1 + 2 sg13g2_inv_1 (Z = maj(A,B,Z)):
two thirds of the energy per cycle, half its area; its Z fall is slower (zb
rises through two 0.80 um p devices in series).

<!-- BEGIN FIGURES: scripts/datasheet.tcl writes this part; do not edit -->
| | hap_c2_1 | kit: 2 a21oi_1 + 2 inv_1 |
|---|---|---|
| sites, area (um²) | 8, 14.52 | 16, 29.03 |
| typ (1.20 V, 25 C): worst delay (ps), energy per cycle (fJ) | 180, 40.9 | 161, 61.3 |
| slow (1.08 V, 125 C): worst delay (ps), energy per cycle (fJ) | 280, 32.8 | 251, 49.2 |

Energy bench (sim/energy.tcl): extracted netlists (pre_layout=1; the kit cells extracted alone, ideal wires between them), input slew 0.0186 ns, load 10 fF; worst delay 50 %-50 % over the arcs of the cycle, energy per full cycle (each input completes the output's rise once) from the supply, leakage removed.  The comparison in full: reports/hap_c2_1_compare.txt.

From the Liberty (libs.ref/hapcel/lib), at the kit's second index point (slew 0.0966 ns, load 23.4 fF):

| corner | arc | delay rise / fall (ns) | transition rise / fall (ns) | internal energy rise / fall (fJ) |
|---|---|---|---|---|
| typ | A→Z | 0.244 / 0.239 | 0.140 / 0.103 | 8.03 / 18.39 |
| typ | B→Z | 0.244 / 0.239 | 0.140 / 0.103 | 9.09 / 17.16 |
| slow | A→Z | 0.375 / 0.365 | 0.217 / 0.168 | 6.66 / 14.59 |
| slow | B→Z | 0.372 / 0.362 | 0.217 / 0.168 | 7.50 / 13.69 |
| fast | A→Z | 0.169 / 0.162 | 0.091 / 0.070 | 9.49 / 22.85 |
| fast | B→Z | 0.173 / 0.165 | 0.091 / 0.070 | 10.85 / 21.31 |

| corner | C(A) fF | C(B) fF | leakage (pW) | max_capacitance (pF) |
|---|---|---|---|---|
| typ | 5.75 | 5.21 | 163 | 0.3 |
| slow | 5.51 | 4.99 | 649 | 0.3 |
| fast | 6.02 | 5.46 | 405 | 0.3 |
<!-- END FIGURES -->

## Layout

One strip of diffusion, the pull-up a mirror of the pull-down, so every gate is
one vertical poly column:

    x |A1| VSS |B1| x |Zg| zb |B2| y |A2| VSS |zbg| Z

Metal1 only, five tracks between the strips (x-n and zb-n; B; Z fed back to Zg;
A; x-p and zb-p).  zb's n and p halves meet through the inverter's gate column
(contacted on T2 and T4, Z passing between on T3), so no Metal1 strap walls
the tracks off.  Taps in the cell under both rails, one contact per site; pSD
and NWell bands as the kit's cells draw them, so it abuts them either way.
