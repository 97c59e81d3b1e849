# Figures not yet met

Every figure and part that spec.tcl or an open issue asks of the library and
that it does not meet or hold yet.  CI prints this file on every run; no release is cut while it holds a row.

| what | target | now | what was tried / next |
|---|---|---|---|
| `hap_c2_1 typ target delay`: fast C-element, worst arc against the kit-gate C-element (2 a21oi_1 + 2 inv_1, char/char.tcl -kitref 1) at every 7x7 point (tests/80_targets) | at most 0.70x | 0.764x at (0.174 ns, 0.001 pF); the load columns from 0.0234 pF are 0.47 - 0.68x; was 1.265x as the mirror form | redrawn as van Berkel's form (the sweep's VF, reports/c2_choice.md).  At the lightest load the cell's own wiring is the load: zb's wire to the inverter's gate and Z's back to the bridge; a tighter order, or a smaller inverter (the load columns have margin; the generator does not yet fit narrower fingers) |
| `hap_c2_1 slow target delay`: the same at slow | at most 0.70x | 0.777x at (0.6408 ns, 0.001 pF); 0.71x at (1.263 ns, 0.0234 pF); the rest 0.47 - 0.70x | with the typ row |
| `hap_c2_1 typ target sites`: fast C-element's area (tests/80_targets) | at most 8 sites | 10 sites (4.80 x 3.78 um) | van Berkel's run has m1 and m2 at its ends, so the inverter sits inside it and Z's strap walls the cell in two with three nets to cross: broken off, 10 sites; 9 would need Metal2 crossings; no mirror sizing in 8 sites gets under 0.76x |
| `hap_c2a_1 typ target delay`: against the kit-gate asymmetric C-element (o21ai_1 + inv_1) at every 7x7 point | at most 0.80x | 1.392x at (2.5074 ns, 0.001 pF) | the sweep: the best in 6 sites (AW) 0.70 - 0.93x, over 0.80x at every point but the fastest slew; an inverter above inv_1's strength does not fit a 1.2 um strip: more sites or fingers |
| `hap_c2a_1 slow target delay`: the same at slow | at most 0.80x | 1.303x at (2.5074 ns, 0.001 pF) | with the typ row |
| `hap_c2a_2 typ target delay`: against o21ai_1 + inv_2 at every 7x7 point | at most 0.80x | 1.296x at (2.5074 ns, 0.002 pF) | with hap_c2a_1 |
| `hap_c2a_2 slow target delay`: the same at slow | at most 0.80x | 1.252x at (2.5074 ns, 0.002 pF) | with hap_c2a_1 |
| `hap_c2_2 typ target delay`: fast C-element drive 2, worst arc against the kit-gate C-element with an a21oi_2 output (char -kitref 1) at every 7x7 point, loads x2 (tests/80_targets) | at most 0.70x | 0.764x at (0.174 ns, 0.002 pF); 0.70x on the energy bench (10 fF); the heavier loads well under | drawn as the sweep's V2 (VF's core, inverter 2 x 0.74/1.12); the lightest load is the cell's own wiring, as for hap_c2_1; V2W's wider core does not leave three tracks in this plan |
| `hap_c2_2 slow target delay`: the same at slow | at most 0.70x | 0.763x at (0.3294 ns, 0.002 pF) | with the typ row |
| `hap_c2_4 typ target delay`: fast C-element drive 4, worst arc against the kit-gate C-element followed by buf_4, at every 7x7 point, loads x4 | at most 0.70x | 0.824x at (1.263 ns, 1.2 pF); 0.50x on the energy bench (10 fF) | a van Berkel core driving four fingers of n 0.96 / p 1.24 straight (12 sites): at 1.2 pF the rise is limited by the p width the well edge leaves; five fingers (V4D5, 13 - 14 sites) or a two-stage output |
| `hap_c2_4 slow target delay`: the same at slow | at most 0.70x | 0.830x at (1.263 ns, 1.2 pF) | with the typ row |
| the wrapper study's rows: every kind (A, B, C, K1, K2) at ctl 2, 4, 8 x data 16, 64 x typ, slow, ranked, in study/hapcel_study.csv, study/hapcel_study.svg and reports/study.md | 60 rows (30 layouts) | `hap::study` is built (wrapper/study.tcl; `make study`; Magic): sizes run at once, a corner after the other, a progress line a row with an estimate of what is left, resumable (run.tcl's fingerprints), the table, a ranking per size and corner, the CSV, the plot and the report; tests/98_study checks it on rows written in the test and end to end on 96_wrapper's 4 x 16 typ rows. Rows committed: the 5 of 4 x 16 typ (study/wrappers_4x16_typ.csv); the whole study has not been run, so study/hapcel_study.csv, .svg and reports/study.md are not committed | `make study`: 30 layouts and 60 rows, about 6 CPU-hours by today's per-row figures (data 64 rows not yet timed); then commit its three files |
| wrapper rows at the slow corner | every size | none committed or made in CI (`tclsh wrapper/run.tcl C -corner slow` ran once here: 2248.1 fJ a cycle, 1158.8 ps, GC 1703.8 ps, every check passed) | with the study |
| wrapper rows at ctl 2 and 8, data 64 | every kind | none (the netlists are written for them: the C-element tree, the detector groups of four under an AND detector with S tied low, GC through the policy's buffer) | with the study; data 64 takes sg13g2_buf_8 on GC (spec wrapper gc_buffers) |
| wrapper A at 8 x 16, typ: a row that passes | every check | fails its `sim` check: ngspice found the bench's operating point only after gmin and source stepping had failed (`tclsh wrapper/study.tcl -data 16 -out build/study16`, the first rows of a run stopped here: C, B, K1 at 8 x 16 typ passed) | the operating point's path (a .nodeset from the reset state, or the source-stepping note the 4 x 16 rows accept), then the whole study |
| wrapper throughput (the shortest event period at which every check passes) | a column of every row | not measured | with the study: bisection on a grid in spec.tcl |
| GC width against the loopback at every size of A and B | the chain's own delay plus the loop's other delays, as the pulse checks do | not compared for the routed wrappers (reports/gc_pulse.md does it for hap_pgen_1 alone with 0 - 4 hap_dly2_1) | with the study |
| the independent wrapper bench at ctl 8 x data 64, slow | one row per kind | A and C at 4 x 16 typ only (tests/97_wrapper_bench) | with the study |
| the study's data-16 half made again in CI and compared with the committed CSV (1 %), CI within 60 minutes on 2 cores | every kind, ctl 2/4/8, typ and slow: 15 layouts, 30 rows | CI makes the 5 rows of 4 x 16 typ (96_wrapper) and runs hap::study on them (98_study); the whole suite already takes 99 minutes on 2 cores of this machine (77c15a1), its 10 more layouts and 25 more rows would add about 1.3 CPU-hours (some 200 CPU-s a 4 x 16 layout, 100 a row, from the rows made here) | with the CI budget row below |
| `make test` (`.ci/run`) within 40 minutes on 2 cores | under 40 min on a clean clone, 2 cores | 77c15a1 (`taskset -c 0,1`, empty HOME): 99 min 19 s of tests, 9990 CPU-seconds, 1679 passed, 0 failed; `70_liberty` alone 5273 CPU-s (the Liberty bench at three corners, then the typ corner characterized again: 2366 CPU-s, bit-identical to the committed file), 44 minutes of two cores by itself. Since: a file's pool takes one job a core (96_wrapper ran its rows one at a time, 70_liberty used 1.5 of 2 cores), the wrapper bench one measured cycle and one capacitance print (a row 377 -> 302 CPU-s), the function bench its own solver settings (50_sim 195 -> 43 CPU-s), KLU in the pulse benches (65_pulse 571 -> 508), the Liberty bench runs each deck once with a 30 ps step ceiling (its ngspice CPU in 70_liberty 2462 -> about 1650 s; every figure a check reads within 0.13 % of the 10 ps floor's) | measured and not taken, each moving a figure past 0.2 %: the characterizer's shorter quiet slots (2366 -> 1786 CPU-s; power 2.1 %, delays 0.83 %) and a shifted slot grid (transition 0.2014 %); pin access at one access point a pin (rows up to 0.94 %); coarser steps in the pulse and wrapper benches (spec.tcl). After them, d76ca19 (empty HOME): on 2 cores (`taskset -c 0,1`) 1706 passed, 0 failed, 72 min 33 s of tests (`70_liberty` 2690 s wall, 3900 s CPU); on 6 cores 32 min 19 s, 7776 CPU-seconds. With every check kept at its power, the characterizer and the Liberty bench alone are over the budget on these cores: a cheaper characterization method, or fewer checks, which the issue rules out |
| the slow and fast Liberty files made again in CI (`70_liberty`) | every corner made again by today's characterizer, every figure compared | typ made again in full (every figure within 1 % / 0.5 ps); slow and fast: named as made from today's extractions by today's characterizer (sha256) and sealed (the sha256 of their values: an edit at any point since they were written fails), sampled by the bench at each table's corners and centre; not made again | the three corners cost ~66 CPU-minutes of characterization (char/char.tcl: 90 % of ngspice's time is the PSP model; no solver setting found 2x within 0.2 %, spec.tcl `char ngspice`), over a 40-minute CI on 2 cores; next: cheaper decks (a gate's passive slots shorter, fewer ramp breakpoints), then all three corners |
| the kit neighbours' Liberty made again in CI (`80_targets`) | made by today's characterizer in every run | committed (reports/kitref/, typ and slow), held to today's characterizer (sha256), today's neighbour netlists (sha256) and its seal; a stale one fails naming the command that makes it again | making it costs ~10 CPU-minutes (five neighbours, two corners), over the CI budget; with the cheaper decks above |
| the Liberty bench's solver settings within 0.2 % of the old ones (spec.tcl `bench`) | settings taken for speed move no figure by more than 0.2 % | 3.4x less CPU; over 504 runs drawn from the 1860 (the old setting over all would take ~2.5 h here): transitions up to 1.23 % (fast, c00), energies 0.58 %, pin charges 0.35 %, delays 0.20 % | at the ten worst points, against a 0.487 ps step, the old setting was off by up to 1.03 % and the new is within 0.11 %: taken because it moves towards the finer step; an old-against-new run over every figure is not made; since, step_floor 10 -> 30 ps moved no figure a check reads by more than 0.13 % (spec.tcl `bench`) |
| core cells (c2, c3 in drives 1, 2, 4; C-elements with reset; toggle; select; call) | about 16 cells | 8 (hap_c2_1, hap_c2_2, hap_c2_4, hap_c2a_1, hap_c2a_2, hap_pgen_1, hap_arrdet4_1, hap_dly2_1) | after the fast C-elements and the wrappers |
| routed four-stage 8-bit two-phase FIFO using every cell | routed, DRC/LVS clean, with the 8-bit datapath | the four-stage control (every catalogue cell, no datapath) is routed, DRC 0, LVS match | with the core cells and the latch |
| mutex with metastability filter | next release | not started | next release |
| XNOR-pulsed double-edge latch | phase 2 | not started | phase 2 |
