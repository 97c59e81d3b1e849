# Micropipeline control wrappers at 4 control inputs x 16 data flops, typ

Made by `make wrappers` (`tclsh wrapper/rows.tcl -ctl 4 -data 16 -corner typ`,
which runs `tclsh wrapper/run.tcl KIND -ctl 4 -data 16 -corner typ` for each
kind), written to [study/wrappers_4x16_typ.csv](../study/wrappers_4x16_typ.csv);
the per-event figures and the sum C·V² below are from the same runs' row files
(`build/wrapper/<design>/typ/row.tcl`).  `tests/96_wrapper` makes the five rows
again in CI and compares them with the CSV (1 %, spec `wrapper csv_rel`).

## The rivals

"Fast two-phase micropipeline control wrapper for standard cell implementation"
(Reese, Thornton, Traver, Electronics Letters 40(4), 2004) gives two circuits:
its Fig. 1 (a C-element over every Cin and acknowledge, an XOR of its output
and a delayed Cout making the latch pulse GC, a DFF making Cout from the
C-element's output on GC) and its Fig. 2 (arrival detection: an all-high and
an all-low tree, a multiplexer choosing between them by the stage's phase,
the phase taken from Cout through a non-inverting delay).  Five wrappers, each
written by `wrapper/wrapper.tcl` from the catalogue (`tcl/hap/catalogue.tcl`):
a role is a catalogue cell or that cell's kit neighbour, never a cell typed a
second time.

| kind | the C-element or detector | GC maker / select delay | Cout flop | from |
|---|---|---|---|---|
| A | tree of 3 hap_c2_1 | hap_pgen_1 (its inner chain is the loopback delay) | D = the tree's output | Fig. 1 |
| B | tree of 3 kit-gate C-elements (each 2 sg13g2_a21oi_1 + 2 sg13g2_inv_1, the catalogue's c2 kit neighbour) | hap_pgen_1 | as A | Fig. 1 |
| C | hap_arrdet4_1 (NAND4/NOR4 and an OAI22 selecting by S) | S = Cout through hap_dly2_1 | toggles (D = Q_N) | Fig. 2 |
| K1 | B's tree | sg13g2_xor2_1 + sg13g2_dlygate4sd3_1 in the loopback (hap_pgen_1's kit neighbour) | as A | Fig. 1, kit cells only |
| K2 | sg13g2_and4_1 + sg13g2_nor4_1 + sg13g2_mux2_1 (hap_arrdet4_1's kit neighbour) | sg13g2_dlygate4sd3_1 (hap_dly2_1's) | as C | Fig. 2, kit cells only |

Choices the same for every kind:

- **Flops.** Cout and the 16 data bits are sg13g2_dfrbp_1, reset low by one
  RESET_B (rst_n) before the first event; Dout[i] = Q of the flop on Din[i].
- **GC driver.** GC clocks M + 1 = 17 flops.  hap_pgen_1 driving them itself
  gave a 0.91 ns pulse that peaked at 1.063 V at the clocks, under the swing
  check's 1.08 V (A at 4 x 16, typ, the first run of this bench), so every
  kind drives GC through one kit buffer chosen by the clock count (spec
  `wrapper gc_buffers`: sg13g2_buf_4 up to 24 clocks, buf_8 up to 48, buf_16
  up to 128; none up to `gc_direct_max`, 4).  At 17 clocks it is sg13g2_buf_4,
  in all five.
- **Other sizes** (written for the study; not made here): the C-element tree
  is balanced, an odd input passing up a level; the detector takes four
  inputs, fewer are repeated (A B A B for two: AND and NOR of a repeated
  input are those of the inputs), more go in groups of four, each group's
  detector on the select, their outputs into one more detector with S tied
  low by sg13g2_tielo (an AND: a group's output is high from its arrival until
  the select moves).
- **Layout.** ORFS on ihp-sg13g2 (`flow/config.mk` through `flow/orfs.tcl`,
  the netlist placed as written, every instance kept), 30 % core utilization
  (spec `wrapper utilization`), detailed-routing seed 42.  The Metal1 rails
  end at the core and reach the Metal5/Metal4 ring through the Metal4 straps
  (`HAP_PDN_RAILS straps`): with the rails run into the ring, as the block
  has them, pdngen placed two via stacks 0.175 um apart on Metal3 in C's 68 um
  die (M3.b, 2 errors).  Every wrapper: kit DRC 0 (`scripts/kit_drc.py`),
  kit LVS match with the hap cells compared as cells (`scripts/kit_lvs.py
  --deep`), the routed netlist the one that went in.

## The bench

The same for every row (spec.tcl `wrapper`, `wrapper/bench.tcl`): Magic
extracts the routed GDS (parasitic capacitance, `hap::extract_pex`; no wire
resistance, so the 17 CLK pins are one GC node); every Cin and Din comes from
an ideal source (18.6 ps edges) through one extracted sg13g2_buf_1 on a supply
of its own; Cin[k] crosses 50 % 20 ps after Cin[k-1]; every Din bit toggles
at Cin[0]'s time (the bits start alternating, so half rise and half fall);
3 fF on Cout and on each Dout; an event every 4 ns, one warm-up event, then
two measured ones (one two-phase cycle: a second cycle gave the first's GC
widths and delays within 0.002 % in every row).  The netlist the bench runs is the
extraction with its edits undone card for card (`hapw::unbench`, checked on
every run and in `tests/96_wrapper`).

- **Energy per two-phase cycle**: the charge the wrapper's supplies deliver
  over the two measured events x VDD.  The data flops' VDD pins are
  on a source of their own: their share is its charge, and **control** is the
  rest: the C-elements or detector, the GC maker and buffer, the Cout flop,
  and the GC net with the data flops' CLK pins on it (Din's nets are charged
  by the input drivers, on their own supply, and counted in neither).
- **Delay**: Cin[3] at 50 % to Dout[15] at 50 %, the worst of the measured
  events.
- **GC width**: 50 % rise to 50 % fall at the clocks, the measured events'
  mean and least.
- **Area**: ORFS's core area and the sum of the cells' areas.
- **Cross-check**: the supply energy against sum C·V² over the wrapper's nodes
  (the extraction's capacitors and the devices' at two operating points, x VDD
  x what each event raises a node by, pulses counted: `hapw::cv2_total`),
  within 35 % (spec `cv2_rel_tol`): a factor of 2 either way fails.
- **Checks on every row** (a failed one fails the row; `tests/94_wrapper_gates`
  holds their cases): one GC pulse per event and no glitch above 10 % of VDD;
  Cout toggles once per event, to the event's phase; each Dout takes the Din
  set before the event; GC within 10 % of both rails at the clocks; GC width x
  0.95 >= the kit Liberty's CLK min_pulse_width x 1.05; every flop's D (Cout's
  flop's too) stable for the kit Liberty's setup before GC rises and its hold
  after (derated); GC, Cout and every Dout at their intended levels over the
  last quarter of each event; no ngspice warning; DRC, LVS and netlist as above.

## The rows

| kind | energy fJ/cycle | control fJ | data flops fJ | sum C·V² fJ | delay ps | GC width ps (least) | core um² | cells um² | checks |
|---|---|---|---|---|---|---|---|---|---|
| C  | 2822.5 | 613.6 | 2208.9 | 2761.4 | 729.3  | 1054.8 (1042.7) | 2972.0 | 956.2  | pass |
| A  | 2885.6 | 685.7 | 2199.9 | 2818.1 | 798.4  | 700.8 (670.7)   | 2997.4 | 983.4  | pass |
| K2 | 2934.4 | 686.3 | 2248.1 | 2812.5 | 810.1  | 1022.8 (1001.4) | 2972.0 | 968.9  | pass |
| K1 | 2999.3 | 802.2 | 2197.0 | 2885.5 | 1015.9 | 964.1 (941.3)   | 3293.1 | 1027.0 | pass |
| B  | 3011.8 | 767.8 | 2244.0 | 2896.0 | 1007.4 | 702.5 (670.7)   | 3048.2 | 1016.1 | pass |

**Ranking** (energy per cycle first, then delay, then area; every row passed
every check): **C**, A, K2, K1, B.  The independent bench
(`tclsh bench/wrapper_bench.tcl -design hapw_a_4x16 -design hapw_c_4x16`,
`tests/97_wrapper_bench`: its own deck, `.measure` only, the extraction as
Magic wrote it) agrees with the A and C rows within 0.03 % on energy, delay
and GC width.

## What each rival costs, and why

- **The data flops are three quarters of every row** (2197 - 2248 fJ of
  2822 - 3012): 16 kit flops each clocked and toggled twice a cycle.  They
  differ by up to 51 fJ between kinds because the flops' inner clock stages
  see GC's edges and widths, which the GC makers set.  The ranking is decided
  by the control part, 614 - 802 fJ.
- **C against A: -72 fJ control, -69 ps.**  Between Cin[3] and GC, C has one
  cell (the detector's NAND/NOR and OAI22) where A has two C-element levels
  and hap_pgen_1's XOR; C's detector is one 18-site cell where A has three
  10-site C-elements and an 11-site pulse generator.  C's GC is 354 ps wider:
  in both GC falls once the Cout flop has answered it, then in C once Cout
  has passed hap_dly2_1 and the detector's S -> Z, in A once it has passed
  hap_pgen_1's B -> Z through the cell's inner chain.
- **B against A: +82 fJ control, +209 ps.**  Only the C-elements differ.  A
  kit-gate C-element's output edge passes two gates (a21oi_1 into a21oi_1,
  or an inverter into the second) where hap_c2_1's passes its core and
  inverter, and each of its four kit gates brings its own wiring and
  diffusion; two tree levels make the delay difference.
- **K1 against B: +34 fJ control, +9 ps, GC 262 ps wider.**  Only the GC
  maker differs: sg13g2_xor2_1 with sg13g2_dlygate4sd3_1 in the loopback
  against hap_pgen_1 (325 ps against the kit pair's 575 ps on the cells'
  energy bench, README's library table); the GC width follows the loopback's
  delay.
- **C against K2: -73 fJ control, -81 ps.**  hap_arrdet4_1 and hap_dly2_1
  against and4_1 + nor4_1 + mux2_1 and dlygate4sd3_1: one complex cell
  instead of two trees and a multiplexer in the path, and fewer switched
  nodes an event.
- **Area**: the core areas follow the cells' (30 % utilization); K1 is the
  largest (3293 um²), C and K2 the smallest (2972 um²).

## What was not run

Other sizes (ctl 2 and 8, data 64), the slow corner, the throughput search,
and the GC width against the loopback's parts at every size are the study's
(UNMET.md lists each).  The rows are typ only; the extraction has no wire
resistance.

## Wall time

`tclsh wrapper/run.tcl C -ctl 4 -data 16 -corner typ -force 1` pinned to two
cores (`taskset -c 0,1`): 2 min 1 s (ORFS about 1 min, kit DRC and LVS 15 s,
extraction 4 s, the bench 1 min), measured with four measured events (the
bench now simulates 14 ns where it simulated 22); a row whose layout is
unchanged takes only the bench.
