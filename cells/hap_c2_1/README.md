# hap_c2_1 — symmetric 2-input Muller C-element, drive 1

Z takes the inputs' value when A = B and holds it while they differ.  Pins
Z A B VDD VSS (Metal1), one sg13g2_stdcell row: 8 sites, the width of the
kit's nearest neighbour sg13g2_xor2_1 (also 8 sites, 10 devices, Metal1 only).

| view | file |
|---|---|
| circuit, by hand | hap_c2_1.cdl |
| abstract (from Magic) | hap_c2_1.lef |
| behaviour + specify (delays from the Liberty) | hap_c2_1.v |
| timing and power | ../../lib/hapcel_{typ_1p20V_25C,slow_1p08V_125C}.lib |
| layout | drawn by `hap::cell c2 -drive 1` (tcl/hap/c2.tcl); GDS from `hap::views` |

## Circuit

    zb = NOT( A.B + Z.(A+B) )      Z = NOT zb

A static mirror-majority core (5 n + 5 p) and an output inverter: the state is
held by full-strength stacks, so no input edge fights a keeper.  Core n 0.50 um,
p 0.80 um; inverter n 0.74 um (as sg13g2_inv_1), p 0.96 um; L = 0.13 um.

## Beside its kit neighbours

Extracted netlists (Magic, parasitic C, `pre_layout=1`), input slew 0.0186 ns,
load 10 fF, energy per Z transition from the VDD supply with leakage removed.
The kit-gate C-element is 2 sg13g2_a21oi_1 + 2 sg13g2_inv_1 (Z = maj(A,B,Z)),
each cell extracted alone, ideal wires between them (`reports/c2_compare.txt`).

| corner | design | A→Z rise / fall (ps) | energy rise / fall / cycle (fJ) | area (um²) |
|---|---|---|---|---|
| typ 1.20 V 25 C | hap_c2_1 | 170 / 178 | 23.1 / 17.8 / 40.9 | 14.52 |
| typ 1.20 V 25 C | kit gates | 160 / 125 | 27.6 / 24.4 / 61.3 | 29.03 |
| slow 1.08 V 125 C | hap_c2_1 | 273 / 278 | 18.7 / 14.1 / 32.8 | 14.52 |
| slow 1.08 V 125 C | kit gates | 251 / 197 | 22.4 / 19.3 / 49.2 | 29.03 |

Two thirds of the kit version's energy per cycle, half its area; its Z fall
is about 40 % slower (zb rises through two 0.80 um p devices in series).

From the Liberty (typ): pin capacitance A 5.8 fF, B 5.2 fF; leakage 137 pW
(slow 644 pW); A→Z at slew 0.213 ns, load 44.1 fF: rise 0.350 ns, fall 0.320 ns.

## Layout

One strip of diffusion, the pull-up a mirror of the pull-down, so every gate is
one vertical poly column:

    x |A1| VSS |B1| x |Zg| zb |B2| y |A2| VSS |zbg| Z

Metal1 only, five tracks between the strips (x-n and zb-n; B; Z fed back to Zg;
A; x-p and zb-p).  zb's n and p halves meet through the inverter's gate column
(contacted on T2 and T4, Z passing between on T3), so no Metal1 strap walls
the tracks off.  Taps in the cell under both rails, one contact per site; pSD
and NWell bands as the kit's cells draw them, so it abuts them either way.
