# Hapcel's one spec file: corners, limits, derates and the block's SDC values.
# Every tool that needs one of these reads it from here (tclsh, magic, openroad);
# tests/ compare what was actually used against it.
set ::hapspec {
    kit ihp-sg13g2
    row {height 3.78 site 0.48}
    corners {
        typ  {vdd 1.20 temp 25  mos mos_tt lib hapcel_typ_1p20V_25C.lib
              kitlib sg13g2_stdcell_typ_1p20V_25C.lib rc nom}
        slow {vdd 1.08 temp 125 mos mos_ss lib hapcel_slow_1p08V_125C.lib
              kitlib sg13g2_stdcell_slow_1p08V_125C.lib rc max}
        fast {vdd 1.32 temp -40 mos mos_ff lib hapcel_fast_1p32V_m40C.lib
              kitlib sg13g2_stdcell_fast_1p32V_m40C.lib rc min}
    }
    limits {max_transition 2.5074 max_capacitance 0.3}
    char {
        slews {0.0186 0.0966 0.174 0.3294 0.6408 1.263 2.5074}
        loads {0.001 0.0234 0.039 0.0648 0.108 0.18 0.3}
        slew_lo 0.2 slew_hi 0.8 delay_th 0.5
        ngspice {options {reltol=1e-4 method=gear trtol=0.2} slot_steps 50 ramp_step 0.05}
    }
    derates {early 0.95 late 1.05}
    sdc {
        clock_name vclk clock_period 10.0 clock_uncertainty 0.05
        input_delay 0.5 output_delay 0.5 input_transition 0.1 load 0.01
    }
    sim {load 0.01 phase 2.0 cv2_rel_tol 0.35 cv2_abs_fj 0.5
         options {reltol=1e-4 abstol=1e-14 vntol=1e-7 chgtol=1e-17 trtol=0.3}
         tmax_func 0.199987 tmax_energy 0.009987
         func_options {reltol=1e-4 abstol=1e-14 vntol=1e-7 klu}}
    bench {reltol 1e-4 chgtol 1e-17 trtol 0.3 step_floor 30 step_div 60}
    extracted {pre_layout 1}
    likeness {twin_limit 0.05}
    pulse {
        settings {0 1 2 3 4} events 8 in_slew 0.0966
        width_rel 0.003 width_abs 0.012 ripple_rel 0.15 ripple_abs 0.025
        swing 0.1 glitch 0.1 arr_spacing {0.15 0.8} arr_wait {1.0 1.2}
        tmax 0.005 options {reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear klu}
    }
    wrapper {
        kinds {A B C K1 K2} ctl {2 4 8} data {16 64} corners {typ slow}
        period 4.0 stagger 0.020 in_slew 0.0186 load 0.003 warmup 1 measured 2
        tmax 0.005 options {reltol=1e-4 abstol=1e-14 vntol=1e-7 method=gear rshunt=1e12 klu}
        gc_direct_max 4 gc_buffers {24 sg13g2_buf_4 48 sg13g2_buf_8 128 sg13g2_buf_16}
        swing 0.1 glitch 0.1 settle 0.25 cv2_rel_tol 0.35 cv2_abs_fj 5.0
        utilization 30 agree 0.05 csv_rel 0.01
    }
    targets {
        drive_slope {hap_c2a_2 {of hap_c2a_1 max 0.55}}
        delay_element {hap_dly2_1 {kit sg13g2_dlygate4sd3_1 slew 0.0966 load 0.0234}}
        fast {hap_c2_1  {delay 0.70 energy 0.65 cin 1.0 sites 8}
              hap_c2_2  {delay 0.70 sites 10} hap_c2_4 {delay 0.70 sites 12}
              hap_c2a_1 {delay 0.80} hap_c2a_2 {delay 0.80}}
    }
}
# corners: the kit's own three for its 1.2 V cells; lib is the Hapcel Liberty of the
#   corner, kitlib the kit's, rc the block's parasitic extraction rules.
# limits, char: the kit's own: max_transition, and max_capacitance and loads for a
#   drive-1 cell (a drive-n cell's are n times them, but the first load, as in the
#   kit's Liberty); slews and loads are the kit's 7x7 index values.
# char ngspice: the characterizer's solver (char/decks.tcl).  options: the .option line;
#   gear, as trap rings at these step sizes and spoils the energy balance; trtol 0.2,
#   checked against 2 ps fixed-step runs at slow for the first and last slew: delays
#   within 0.3 % (2.4 ps), transitions 1.5 %, internal energies 0.9 %, pin charges
#   0.05 %, at a fortieth of the cost.  slot_steps: the largest step is the slot over
#   this.  ramp_step (ns): a slow input ramp is cut into pieces of at most this, each
#   corner a breakpoint (with steps of a fiftieth of a slot, a 4 ns ramp crossed in ten
#   steps made a slow edge's crossing current 0.1 - 0.3 fJ high: hap_pgen_1's A rise
#   with B high, against 2 ps steps).  No faster setting moved every figure by at most
#   0.2 % (moves under 0.5 ps or 0.01 fJ counted as none), against the committed Liberty
#   (`tclsh char/char.tcl -corners typ -jobs 2`) and against the kit neighbours' made with
#   these settings (`char.tcl -kitref 1`, hap_c2_*/hap_c2a_*, typ and slow): slot_steps
#   10: typ within 0.189 % (transition, hap_pgen_1 A->Z), but slow internal power 0.41 %
#   (hap_c2_1's neighbour, B->Z fall, 0.09 fJ), CPU 1.21x (hap_c2_1, hap_pgen_1,
#   hap_dly2_1 at typ: 182.7 s before, 150.4 s after), kitref typ+slow 946.6 s -> 847.3 s;
#   no ramp corners in the first and last tenth of the swing (with slot_steps 10):
#   transitions 0.23 % at typ, 1.45x fewer steps; on single decks at typ: reltol 1e-3
#   (transitions 4.7 %), trtol 1 (3.4 %), ramp_step 0.1 (0.65 %) or 0.2 (0.69 %).
#   Shorter slots, against the committed typ Liberty (`tclsh char/char.tcl -corners typ
#   -jobs 3`: 2366 CPU-s, 2.87 M time points, 67 % of them hap_arrdet4_1's): a slot
#   whose output holds cut to edge0 + its ramp + 3 ns took 1786 CPU-s (2.30 M points)
#   but moved internal power 2.1 % (hap_arrdet4_1 D->Z rise, 0.15 fJ), passive power
#   2.0 % (hap_c2_2 B fall, 0.09 fJ), delays 0.83 % (hap_arrdet4_1 S->Z rise),
#   transitions 1.2 %, pin capacitance 0.79 %: the stack nodes an edge leaves floating
#   settle through subthreshold current for the whole slot (hap_c2_1's A rise from the
#   DC point: 21 nA 3 ns after the edge, 4 nA at 15 ns, 0.12 fJ drawn after 3 ns), and
#   the next edge starts from where they are; cut at 10 ns, the committed run's waves
#   still hold 0.045 fJ of a passive edge's energy after it (hap_arrdet4_1 B rise).
#   Slot 1 one ns after the DC point instead of a slot later, and no slot after the
#   last: 2203 CPU-s (2.78 M points), every figure within the rule but one, hap_c2_1's
#   B->Z rise transition at the first slew and 0.108 pF, 0.2014 % (0.64 ps): the step
#   grid moved, and the transitions' step noise is at the rule.  Only the slot after
#   the last dropped: hap_c2_1's figures within 0.0001 fJ, 1.6 % fewer points (the
#   committed run's points after the last slot; 0.6 % of hap_arrdet4_1's).
# sim: transistor-level benches (sim/): output load (pF) of the function, energy and
#   kit-gate comparison benches; time between input events (ns); relative and absolute
#   (fJ) tolerance of the supply-energy vs sum(C*V^2) cross-check; options: ngspice's (the
#   energy bench's; the function bench has func_options, below), with
#   chgtol and trtol as the bench's (below: the default chgtol left the step to the
#   ceiling); tmax_func / tmax_energy (ns): the function / energy benches' largest time
#   step, 13 fs off the 1 ps grid as the bench's.  Measured (tclsh sim/energy.tcl and
#   sim/func.tcl -cell C, every cell and kit neighbour, typ and slow) against the old
#   setting (chgtol 1e-14, trtol 7, ceilings 2 ps / 1 ps): worst moves e_rise +0.007 %,
#   e_fall +0.028 %, e_cycle +0.014 % (hap_dly2_1 slow), a cycle +0.020 % (hap_c2_1's
#   kit typ), arc delay +0.028 % (hap_pgen_1 typ A fall), arc slew +0.19 % (hap_c2_2 typ
#   B rise, 37.46 -> 37.53 ps), sum C*V^2 +0.001 %; function verdicts all kept, sampled
#   levels within 2 uV.  Phases that cost next to nothing move more (hap_pgen_1's kit slow
#   A rise: 0.068 -> 0.071 fJ; every such move under 0.01 fJ, 0.007 % of the cycle): the
#   old setting's error, a 0.25 ps ceiling with the old tolerances gives hap_c2_1's kit
#   typ -0.79206 / -0.38171 fJ for phases 0 / 4, the new -0.79208 / -0.38161, the old
#   -0.79386 / -0.38372.  CPU (/usr/bin/time): energy 502 -> 122 s, function 685 -> 194 s
#   (hap_arrdet4_1: 311 -> 68, 496 -> 125 s).  func_options: the function bench's own
#   .option line: it reads levels settled at 90 % of a phase, so it leaves chgtol and
#   trtol at ngspice's defaults and takes klu (KLU solves the matrix), and its ceiling
#   tmax_func went from 50 to 200 ps (the inputs' ramps are breakpoints, stepped finely).
#   Measured against the sim options and 50 ps (tests/50_sim central: every central cell,
#   its kit neighbour, the cut and damaged copies; tclsh sim/func.tcl -cell hap_dly2_1):
#   every verdict kept (1400 samples), sampled levels within 0.15 mV (hap_arrdet4_1 slow,
#   a low level of 0.22 mV; 26 uV with the new options at 50 ps), CPU of tests/50_sim
#   195 -> 69 s (new options) -> 38 s (and 200 ps); hap_arrdet4_1's typ run 34661 -> 8429
#   -> 3731 steps.
# bench: the independent Liberty bench's time step (bench/edge.sp): ngspice's reltol,
#   chgtol (C: the cells' node charges are a few fC, under the 1e-14 default, which left
#   the step to a fixed 1.987 ps ceiling) and trtol; the ceiling is the load's slow-corner
#   time constant (5.3 ns/pF x load / drive) / step_div, at least step_floor (ps), 13 fs
#   off the 1 ps grid (the kit's largest load per drive, 0.3 pF, gives 26 ps: the floor
#   sets every ceiling).  A new setting may move no figure a check reads by over 0.2 %.
#   Tolerances, against the old setting (reltol 1e-4, chgtol 1e-14, trtol 7, ceiling
#   1.987 ps) on 504 random edge runs: the moves over 0.2 % (transition -1.23 %, energy
#   +0.58 %) were the old setting's error (against a 0.487 ps ceiling its c00 transitions
#   were 0.32 - 1.03 % long, its energies and charges up to 0.61 % off; the new within
#   0.11 %); trtol 1: x4.2 CPU, slow edges into light loads 0.3 % long.  Floor: measured
#   with bench::measure {typ slow fast} on all 8 cells and bench::check on libs.ref
#   (3 jobs; every corner passes), every run's figures (delay, transition, energy, pin
#   charge, leakage; range_ends' charge, max_capacitance's transition) and the check's
#   4550 against floor 10.  Typ: floor 30 moves energy at most 0.12 % (hap_pgen_1
#   A_rise_B1 cee, -0.559 fJ, a small difference of the load's 430 fJ), transition
#   0.10 %, delay 0.04 %, charge 0.02 %; 50 and 100 move that energy 0.63 / 1.0 % (refused).
#   Slow and fast at 30: delay 0.12 % (fast hap_c2_2 B_fall_A0 ce0, -8.37 ps: 0.01 ps, the
#   .measure's printed digit), transition 0.13 %, energy 0.06 %, charge 0.02 %, leakage
#   none (DC).  Every move counted, no floor of resolution.  CPU (sum of ngspice user
#   time, 808 runs a corner; +-15 % with the machine's load): typ 846 -> 616 s (50: 552,
#   100: 581); slow 757 -> 620, fast 701 -> 615 s (with the runs made once, run_logs:
#   732 runs a corner).  tests/70_liberty's bench (central, then other; with the damaged
#   copies' checks): 2644 runs, 2462 s -> 2200 runs, 1645 s.
# extracted: MOS model switch for layout-extracted netlists (why: reports/prelayout.md).
# likeness: a cell is a kit cell's twin when Activ, GatPoly and Metal1 each differ from it
#   by at most this fraction, area(xor)/area(or), in some orientation (closest two distinct
#   kit cells: 0.19, see scripts/kit_likeness.py).
# targets: figures the catalogue's cells must meet (tests/80_targets, typ Liberty):
#   drive_slope: a cell's delay grows with load at most `max` times as fast as `of`'s;
#   delay_element: at (slew, load) the cell's delay is at least the kit cell's, its
#   area and internal energy per transition less.  fast: against its kit neighbour (the
#   catalogue's `kit`, characterized by char/char.tcl -kitref 1 from the kit's cells
#   extracted as hap cells are), typ and slow: at every point of the 7x7 tables the worst
#   arc's delay at most `delay` x the neighbour's worst; each pin's capacitance at most
#   `cin` x the neighbour's; internal energy per cycle on the energy bench (load's C*V^2
#   out) at most `energy` x; at most `sites` sites.
# pulse: GC pulse benches (sim/pulse.tcl, tests/65_pulse, reports/gc_pulse.md).  tmax (ns),
#   options: the benches' largest time step and ngspice options (5 ps moves a GC width by
#   0.4 ps against 1 ps, typ, N = 0, at a fifth of the run time); klu: KLU, not Sparse
#   1.3, solves the matrix (tclsh sim/pulse.tcl -jobs 2 -report against tests/65_pulse's
#   runs without it: every loop figure within 0.001 ps, every arrival figure the same;
#   reports/gc_pulse.md unchanged; CPU 514 s of ngspice -> 447 s for the whole run, its
#   Tcl included; per run 0.85x arrival, 0.9x loop, 0.7x the parts).  Not taken: the cell
#   benches' chgtol=1e-17 trtol=0.3 with a 20 ps ceiling (489 -> 764 s of CPU; width
#   -0.07 %, arrival glitch peak +0.45 %); with klu, at typ: tmax 10 ps (width
#   +0.22 %, N = 0 rise; glitch peak -1.3 %), chgtol=1e-16 trtol=1 with a 20 ps ceiling
#   (arrival run 0.88x the CPU, glitch peak +0.33 %), chgtol=1e-17 trtol=1 (1.2x, +0.35 %),
#   trtol=1 alone (0.34x the steps, glitch peak -3.8 %), reltol=1e-3 (the same steps and
#   CPU): the sampled glitch peak holds only with 5 ps steps; a loop period of 2 + N ns, not
#   2 + 2N (pulse::loop_period; 0.67x the loops' time, but Q's charge is read over the
#   event's window: CLK->Q +0.6 %, slow N = 4 fall).  settings:
#   hap_dly2_1 in the loopback (Cout -> B); events per setting (A rising and falling in
#   turn); in_slew (ns, 20-80 %) of A and of the arrival detector's inputs, the kit's second
#   slew index, about a drive-1 cell's edge at the 10-20 fF a control net carries.
#   width_rel/width_abs (ns): GC width vs the sum of its parts simulated alone, |w - sum| <=
#   max(rel*sum, abs); the parts see linear ramps of the loop's 20-80 % slews into linear
#   caps of its charge/VDD, not the loop's own edges and loads.  Most of it is CLK -> Q
#   (typ, no added delay: +3.5 / -4.3 ps, Q rising / falling): Z's real edge is not a
#   straight ramp (+6.9 / -1.2 ps when the part is fed the loop's recorded edge) and the
#   gate Q drives is not a linear capacitor (-3.5 ps with that gate as the load).  The sum
#   is off by +1..+6 / -4..-9.5 ps (A rising / falling, typ..slow) whatever the added delay,
#   and the same with a 1 ps time step: 12 ps covers that; 0.3 % keeps long loops on the
#   same footing (13 ps at the longest pulse here, 4.3 ns).  ripple_rel/ripple_abs (ns): max
#   - min width over the events <= max(rel*mean, abs); the XOR's B -> Z is one gate when B
#   rises and two when it falls, 72 / 107 ps apart (typ / slow; 12.0 / 10.9 % of the mean
#   width with no added delay): 15 % holds the cell to that and little more; 25 ps a floor
#   for pulses under 170 ps.  swing: GC within this fraction of VDD of both rails at the
#   flop's CLK; glitch: the arrival detector's Z stays under this fraction of VDD until its
#   last input moves and after a phase change; the width vs the flop's Liberty
#   min_pulse_width takes the derates above (width*early >= mpw*late).  arr_spacing (ns):
#   the inputs' 50 % crossings apart, every case run at each: 0.15, about one gate of the
#   library (hap_c2_1 180 ps typ), each input's edge landing as the one before ends (charge
#   sharing in the stacks); 0.8, longer than Z's slowest answer (0.65 ns, extraction, slow),
#   so a Z that rose before its last input shows as such (at 0.15 a Z ignoring D would still cross 50 %
#   after D's 50 %); arr_wait (ns): from S's toggle to the next case's first input (Z
#   falls within 0.3 ns), and from the last input to S's toggle (Z up within 0.65 ns on
#   the extraction at slow, full swing before S moves).
# wrapper: the micropipeline control wrappers (wrapper/, hap::wrapper, reports/wrappers.md).
#   kinds, ctl, data, corners: what hap::wrapper offers (ctl: control inputs, every Cin
#   and acknowledge; data: data flops on GC).  The bench, the same for every row:
#   period (ns) between events: the slowest loop (C at slow: Cin -> GC -> Cout -> select
#   -> GC low, about 1.3 ns) settles with room before the next event, so an event never
#   meets the last one's tail; stagger (ns): Cin[k] 50 % crossing after Cin[k-1]'s;
#   in_slew (ns, 20-80 %): the ideal sources' edges into the sg13g2_buf_1 input drivers
#   (the kit's first slew index); load (pF) on Cout and on each Dout; warmup events before
#   the measured ones: one leaves the reset state's history behind (events 1 and 3 of the
#   rows' runs with two, A and B: the same GC width, delay within 0.0015 %), then
#   measured events (an even number: whole two-phase cycles; two, one cycle: with four,
#   the second cycle's GC widths and delays were the first's within 0.002 % in all five
#   rows, and two moved A's figures by at most 0.0063 % (data flops' energy), its
#   ngspice run 160 -> 96 s of CPU); tmax (ns): largest time
#   step, as the pulse benches' (pulse's tmax); options: ngspice's, the cell benches'
#   tolerances, gear as the pulse benches (trap rings on the supplies' meters),
#   rshunt: the fill cells' nets that only capacitors touch leave the operating point
#   singular without a path to ground; 1e12 ohm at every node costs under 0.1 fJ a
#   cycle (bench/wrapper.sp, the independent bench's deck, sets its own), and klu: KLU,
#   not Sparse 1.3, solves the matrix.  Measured (tclsh wrapper/rows.tcl, 4 x 16 typ,
#   A B C against rows of the same layouts with warmup 2 and no klu, K1 K2 against
#   study/wrappers_4x16_typ.csv): warmup 1 and klu move no CSV figure by more than
#   0.0075 % (worst: energy +0.0043 % C, control -0.0073 % K2, data +0.0075 % B, delay
#   +0.0012 % K2, GC mean -0.0004 % K2, GC least +0.0005 % K2) and take A's ngspice run
#   from 278 to 155 s of CPU.  The cv2 check's sum C*V^2 (no CSV figure) moves +0.8 % A,
#   +0.1 % B, +0.7 % C, most of it KLU's operating points of the device-capacitance
#   deck settling some inner nodes the other way (its limit: cv2_rel_tol).  Not taken: tmax 0.020
#   (A: delay +1.4 %, GC width +1.0 %, energy +0.2 %); reltol=1e-3 (A: 248 s of CPU and
#   still running when stopped); the cell benches' chgtol=1e-17 trtol=0.3 with tmax 0.050
#   (A: 245 s of CPU and still running when stopped); trtol=1 with tmax 0.010 or 0.020 (A,
#   two measured events: 65 or 75 s of CPU against 96, delay +0.23 or +0.26 %, GC width
#   +0.20 or +0.27 %).  gc_direct_max: the most flop clocks
#   (data flops + the Cout flop) the pulse maker drives itself; beyond it every wrapper
#   gets one kit buffer between its pulse maker and the clocks, the first of gc_buffers
#   ({most-clocks cell ..}) that takes the count (the same policy for every kind).  Why:
#   hap_pgen_1 driving 17 clocks itself gave a 0.91 ns GC that peaked at 1.063 V, under
#   the 1.08 V swing check (wrapper A, 4 x 16, typ).  Checks: swing, glitch: fractions of VDD (GC within swing of both rails at
#   each flop's CLK; a node that must hold stays within glitch of its rail);
#   settle: fraction of the period after which every node of the intended state is
#   read; cv2_rel_tol / cv2_abs_fj: the supply energy of a cycle against sum C*V^2
#   over the switched nodes (a factor of 2 shows at either side); utilization (%):
#   ORFS core utilization of the placement; agree: the independent bench against a
#   row (energy, delay, GC width); csv_rel: a row made again against the committed CSV.
