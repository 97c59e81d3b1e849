# GC pulse: width against the loopback delay, arrival detection

Written by `tclsh sim/pulse.tcl -report reports/gc_pulse.md` (do not edit by hand); checked by
`tests/65_pulse.test.tcl`.  Netlists: hap_pgen_1.pex.spice (pulse generator),
hap_dly2_1.pex.spice (added loopback delay), sg13g2_dfrbp_1 extracted by Magic from the
kit's GDS; pre_layout=1; wires between the cells ideal.

## Wrapper A's loop

A toggles (edge 96.6 ps 20-80 %); GC = Z of hap_pgen_1 clocks
sg13g2_dfrbp_1 (D = A) and a 10.0 fF latch load; Q (Cout)
returns to B through N hap_dly2_1.  Width: Z 50 % rise to 50 % fall.  Sum: CLK->Q +
added delay + B->Z, each simulated alone with the slew and the load (charge / VDD)
measured in the loop, per A edge.  Gates (spec.tcl `pulse`): |width - sum| <=
max(0.003 x sum, 12.0 ps) for every event; ripple (max - min over
8 events, A rising and falling) <= max(0.15 x mean, 25.0 ps); width x
0.95 >= the kit Liberty's min_pulse_width (CLK, high) x 1.05;
GC within 0.1 x VDD of both rails at CLK.

| corner | N | A edge | width (ps) | sum of parts (ps) | CLK->Q + added + B->Z (ps) | worst error | ripple (ps) | min_pulse_width (ps) | margin |
|---|---|---|---|---|---|---|---|---|---|
| typ | 0 | rise | 550.3 | 548.1 | 283.3 + 0.0 + 264.9 | +2.2 ps (+0.40 %) | 70.1 | 311.7 | 1.77x |
| typ | 0 | fall | 620.4 | 624.8 | 287.7 + 0.0 + 337.1 | -4.4 ps (-0.71 %) | " | 305.5 | 2.03x |
| typ | 1 | rise | 1080.9 | 1079.8 | 278.0 + 529.4 + 272.4 | +1.2 ps (+0.11 %) | 44.0 | 311.7 | 3.47x |
| typ | 1 | fall | 1124.9 | 1130.3 | 282.1 + 502.3 + 345.8 | -5.5 ps (-0.48 %) | " | 305.5 | 3.68x |
| typ | 2 | rise | 1610.4 | 1609.1 | 278.0 + 1058.6 + 272.5 | +1.3 ps (+0.08 %) | 18.6 | 311.7 | 5.17x |
| typ | 2 | fall | 1628.9 | 1634.1 | 281.8 + 1006.5 + 345.8 | -5.2 ps (-0.32 %) | " | 305.5 | 5.33x |
| typ | 3 | rise | 2139.7 | 2138.4 | 278.0 + 1587.9 + 272.5 | +1.4 ps (+0.06 %) | 6.9 | 311.7 | 6.86x |
| typ | 3 | fall | 2132.9 | 2138.0 | 281.5 + 1510.7 + 345.8 | -5.1 ps (-0.24 %) | " | 305.5 | 6.98x |
| typ | 4 | rise | 2669.1 | 2667.7 | 278.0 + 2117.2 + 272.5 | +1.5 ps (+0.05 %) | 32.1 | 311.7 | 8.56x |
| typ | 4 | fall | 2637.0 | 2642.0 | 281.3 + 2014.9 + 345.8 | -5.0 ps (-0.19 %) | " | 305.5 | 8.63x |
| slow | 0 | rise | 895.5 | 890.0 | 457.3 + 0.0 + 432.6 | +5.6 ps (+0.63 %) | 103.7 | 464.8 | 1.93x |
| slow | 0 | fall | 999.1 | 1007.3 | 467.4 + 0.0 + 539.9 | -8.2 ps (-0.82 %) | " | 456.8 | 2.19x |
| slow | 1 | rise | 1751.6 | 1747.1 | 449.7 + 851.8 + 445.6 | +4.5 ps (+0.26 %) | 84.2 | 464.8 | 3.77x |
| slow | 1 | fall | 1835.6 | 1845.0 | 458.2 + 832.0 + 554.8 | -9.4 ps (-0.51 %) | " | 456.9 | 4.02x |
| slow | 2 | rise | 2606.2 | 2601.4 | 449.7 + 1706.1 + 445.6 | +4.9 ps (+0.19 %) | 66.3 | 464.8 | 5.61x |
| slow | 2 | fall | 2672.3 | 2681.2 | 457.3 + 1669.2 + 554.8 | -8.9 ps (-0.33 %) | " | 456.9 | 5.85x |
| slow | 3 | rise | 3460.7 | 3455.7 | 449.7 + 2560.4 + 445.6 | +5.1 ps (+0.15 %) | 48.7 | 464.8 | 7.45x |
| slow | 3 | fall | 3509.2 | 3517.8 | 456.7 + 2506.3 + 554.8 | -8.6 ps (-0.24 %) | " | 456.9 | 7.68x |
| slow | 4 | rise | 4315.2 | 4310.0 | 449.7 + 3414.7 + 445.6 | +5.3 ps (+0.12 %) | 31.3 | 464.8 | 9.28x |
| slow | 4 | fall | 4346.2 | 4354.5 | 456.2 + 3343.5 + 554.8 | -8.4 ps (-0.19 %) | " | 456.9 | 9.51x |

Width: the mean over the edge's events; worst error: the event farthest from the sum;
ripple over all events of the setting; margin: the narrowest pulse over min_pulse_width.

## Wrapper C's arrival detection (hap_arrdet4_1)

Netlist: hap_arrdet4_1.pex.spice.
From all low with S = 0 the inputs rise, from all high
with S = 1 they fall, in each of the 24 orders, then two together (each pair, last and
first) and all four together: 37 cases a phase, run back to back, S toggling
after each (the phase change), all of it once with the inputs
150 ps and once 800 ps apart (50 % to 50 %), edges
96.6 ps 20-80 %, load 10.0 fF.  Z must cross 50 % after the last input's
50 % crossing, stay under 0.1 x VDD until the last input starts to move, and after
S toggles fall once and stay under 0.1 x VDD until the next case's last input.

| corner | spacing (ps) | cases clean | Z after last input (ps) | peak on Z before last input | Z fall after S (ps, max) | rebounds after phase change |
|---|---|---|---|---|---|---|
| typ | 150 | 74 / 74 | 237.5 .. 347.6 | 44.8 mV (3.73 %) | 160.2 | 0 |
| typ | 800 | 74 / 74 | 237.4 .. 349.5 | 45.1 mV (3.76 %) | 160.2 | 0 |
| slow | 150 | 74 / 74 | 366.7 .. 528.7 | 42.3 mV (3.92 %) | 235.8 | 0 |
| slow | 800 | 74 / 74 | 365.9 .. 532.8 | 42.8 mV (3.96 %) | 235.8 | 0 |
