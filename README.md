# Hapcel

An open asynchronous standard-cell library for IHP SG13G2 (ihp-sg13g2 kit), and
the study that ranks two-phase micropipeline control wrappers on it.  Cells are
drawn by Magic Tcl generators from the kit's own device generators, signed off
with the kit's DRC and LVS decks, extracted, simulated and characterized at the
kit's three 1.2 V corners.

This release carries the first five cells on one road, eight cells in all:
**hap_c2_1**, **hap_c2_2** and **hap_c2_4** (symmetric Muller C-element, van
Berkel's form, drives 1, 2 and 4), **hap_c2a_1** and **hap_c2a_2**
(asymmetric C-element, drives 1 and 2), **hap_pgen_1** (wrapper A's XOR-loopback
pulse generator), **hap_arrdet4_1** (wrapper C's four-input arrival detector)
and **hap_dly2_1** (delay element for the wrappers' loopback and select
paths), each at the kit's three 1.2 V corners.  The two GC pulse checks run
in CI (`65_pulse`, [reports/gc_pulse.md](reports/gc_pulse.md)).  The five
micropipeline control wrappers (A, B, C and two from kit cells only) are
routed, extracted, simulated and checked at 4 control inputs x 16 data flops,
typ: `hap::wrapper`, [reports/wrappers.md](reports/wrappers.md); `hap::study`
runs them over every size and corner and ranks them (the whole study is not
made yet).  What is not
built yet is listed in [UNMET.md](UNMET.md) (CI prints it on every run).

## Two commands (a fresh `chip` machine, as root)

    make setup && make         # main job: every cell's views and sign-off, one summary
    make setup && make test    # the test suite (.ci/run calls `make test`)

`make setup` (`bash scripts/setup.sh`, which is what `.ci/run` calls, so a
machine without make gets it) installs the Debian packages the tests and
tools call beyond the machine's EDA tools (tcl, tcllib, make, python3,
python3-venv, python3-tk, coreutils, diffutils; `apt-get update` first) and
stops when an install fails; it checks that magic, netgen, klayout, ngspice,
iverilog, vvp, yosys, openroad, sta, verilator, `$PYTHON_EXE` with the klayout
module, the kit under `$PDK_ROOT` and ORFS under `$FLOW_HOME` are there
(they are found on PATH: on the `chip` machine in /usr/local/bin); it
installs LibreLane 3.0.12 (PyPI) in `build/librelane-venv`, built on
Debian's `/usr/bin/python3` whatever PATH puts first (LibreLane imports
tkinter, which python3-tk gives that interpreter), for the LibreLane recipe.  Every
package the project uses is served here; nothing was substituted (LibreLane
is pinned to 3.0.12: 3.0.13 and newer stop at their first STA step on the
installed OpenROAD).

Wall times (`.ci/run` on a clean clone with an empty HOME, set-up included;
cores chosen by `taskset`; `tests/run.tcl` ends with each file's wall and CPU
seconds, the figures below are from those tables):

| command | 2 cores | 6 cores (the other six of the machine) |
|---|---|---|
| `make test` | 77c15a1: 99 min 19 s of tests (5959 s; 1679 passed, 0 failed; `taskset -c 0,1`, the other cores busy with other work), 9990 CPU-seconds: `70_liberty` 5273, `96_wrapper` 1937 (its rows then ran one at a time), `65_pulse` 560, `93_recipes` 484, `90_block` 449; over the 40-minute budget (UNMET.md).  d76ca19: 72 min 33 s of tests (4353 s; 1706 passed, 0 failed; `taskset -c 0,1`), `70_liberty` 2690 s wall, 3900 s CPU | d76ca19 (`taskset -c 2-7`): 32 min 19 s of tests (1939 s; 1706 passed, 0 failed), 7776 CPU-seconds: `70_liberty` 3807 (1194 s wall), `96_wrapper` 1602, `93_recipes` 508, `65_pulse` 424, `90_block` 421, `97_wrapper_bench` 168, `40_lvs` 152 + 33, `30_drc` 128 + 107, `60_energy` 110, `98_study` 90, `50_sim` 58 |
| `make wrappers` (4 x 16, typ, five layouts and rows) | not measured | 12 min 11 s (`tclsh wrapper/rows.tcl -jobs 6`, 32 CPU-minutes, beside other work) |
| `make lib` | not measured | 29 min, 98 CPU-minutes (`tclsh char/char.tcl -outdir libs.ref/hapcel/lib -jobs 6`, d76ca19's files, beside another char run) |

8 cores were not measured: the machine's other cores ran the two-core run
at the same time.  The Liberty check (`70_liberty`: the bench at three
corners and the typ corner made again) is most of the test run's CPU.

## The catalogue

One catalogue, `tcl/hap/catalogue.tcl`, names every cell: its pins, its
function (the output's next value, Liberty syntax), its drives and its nearest
kit neighbour.  The Verilog model, the Liberty function or statetable, the
arcs and their `when` states, the leakage states and the function and energy
benches' stimuli all derive from it (`tcl/hap/logic.tcl`).  A new cell is its
generator (`tcl/hap/<family>.tcl`), its CDL written from the circuit (`cells/<cell>/<cell>.cdl`)
and its catalogue entry; nothing else names it.  `make cells` or `hap::cells`
prints it:

| family | drives | pins | function | nearest kit neighbour |
|---|---|---|---|---|
| c2 | 1, 2, 4 | A, B → Z | Z rises when A = B = 1, falls when A = B = 0, holds otherwise | 2 sg13g2_a21oi_1 + 2 sg13g2_inv_1 (a21oi_2 at the output for drive 2; then buf_4 for drive 4) |
| c2a | 1, 2 | A, P → Z | Z rises when A = P = 1, falls when A = 0 whatever P is, holds otherwise | sg13g2_o21ai_1 + sg13g2_inv_1 (inv_2 for drive 2) |
| pgen | 1 | A, B → Z | Z = A xor B', B' being B through the cell's inner delay chain: an event on A raises Z until B's answering event has passed the chain | sg13g2_xor2_1 + sg13g2_dlygate4sd3_1 |
| arrdet4 | 1 | A, B, C, D, S → Z | Z = AND(A,B,C,D) while S = 0, NOR(A,B,C,D) while S = 1 | sg13g2_and4_1 + sg13g2_nor4_1 + sg13g2_mux2_1 |
| dly2 | 1 | A → X | X follows A after the element's delay | sg13g2_dlygate4sd3_1 |

## The library at a glance

Extracted netlists (Magic, parasitic C, `pre_layout=1`), input slew 0.0186 ns,
load 10 fF; worst delay over the cell's arcs, energy per full two-phase cycle
(the output up and down once per input completing it) from the supply current,
leakage removed, cross-checked against Σ C·V² over the switched nodes.  The
kit neighbour is simulated the same way, its cells extracted alone.  Each
cell's datasheet (`cells/<cell>/README.md`) has the details and the Liberty's
figures at all three corners.  `tclsh scripts/datasheet.tcl` writes the table
below from those benches (sim/energy.tcl through sim/kitref.tcl's cache);
`make` prints the same figures in its summary.

<!-- BEGIN LIBRARY: scripts/datasheet.tcl writes this part; do not edit -->
| cell | function | sites | typ delay (ps) / energy (fJ) | slow | kit neighbour: sites | typ | slow |
|---|---|---|---|---|---|---|---|
| hap_c2_1 | symmetric 2-input Muller C-element | 10 | 99 / 43.1 | 153 / 34.5 | 2 a21oi_1 + 2 inv_1: 16 | 161 / 61.3 | 251 / 49.2 |
| hap_c2_2 | symmetric 2-input Muller C-element | 10 | 101 / 45.9 | 154 / 36.6 | a21oi_1 + a21oi_2 + 2 inv_1: 19 | 144 / 84.5 | 227 / 67.4 |
| hap_c2_4 | symmetric 2-input Muller C-element | 12 | 127 / 69.1 | 193 / 54.7 | 2 a21oi_1 + 2 inv_1 + buf_4: 24 | 254 / 109.7 | 400 / 87.3 |
| hap_c2a_1 | asymmetric C-element, P acts on Z's rising edge only | 6 | 133 / 39.6 | 210 / 31.7 | o21ai_1 + inv_1: 8 | 133 / 39.9 | 210 / 32.0 |
| hap_c2a_2 | asymmetric C-element, P acts on Z's rising edge only | 7 | 124 / 52.4 | 195 / 41.7 | o21ai_1 + inv_2: 9 | 129 / 47.8 | 205 / 38.1 |
| hap_pgen_1 | XOR-loopback pulse generator: GC from an event and its loopback | 11 | 325 / 78.6 | 518 / 63.2 | xor2_1 + dlygate4sd3_1: 17 | 576 / 115.1 | 921 / 91.2 |
| hap_arrdet4_1 | four-input arrival detector: all high while S = 0, all low while S = 1 | 18 | 307 / 88.1 | 480 / 70.9 | and4_1 + nor4_1 + mux2_1: 24 | 346 / 125.7 | 544 / 100.9 |
| hap_dly2_1 | non-inverting delay element for loopback and select paths | 8 | 553 / 44.8 | 886 / 35.0 | dlygate4sd3_1: 9 | 454 / 64.1 | 727 / 50.6 |
<!-- END LIBRARY -->

## In Magic

    PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile <repo>/hapcel.magicrc

    hap::cells                 ;# the catalogue: families, drives, pins, functions, kit neighbours
    hap::cell c2a -drive 2     ;# writes hap_c2a_2.mag in the current folder
    hap::views hap_c2a_2       ;# hap_c2a_2.gds .lef .cdl (the one written from the circuit) .pex.spice

An unknown family, a drive not offered or a bad option is an error naming what
is offered; any kit but ihp-sg13g2 is reported as `nokit`, and a PDK_ROOT
without the kit says the kit was not found there.  Two runs write the same .mag, GDS, LEF and extraction bytes,
whatever ran before in the session.

    hap::wrapper C -ctl 4 -data 16 -corner typ   ;# one wrapper, routed to its row (below)
    hap::study -ctl {2 4 8} -data {16 64} -corners {typ slow}   ;# every kind at every size, ranked

`hap::wrapper` runs `wrapper/run.tcl` (the same as `tclsh wrapper/run.tcl C
-ctl 4 -data 16 -corner typ` or `make wrapper W=C CTL=4 DATA=16 CORNER=typ`)
in an interpreter of its own and returns the row as a CSV line; a kind, size
or corner not offered, a bad option or a missing view is an error naming what
is offered or missing, another kit `nokit`.  `hap::study` runs
`wrapper/study.tcl` the same way (below, "The wrappers") and returns the
paths of the CSV, the plot and the report it wrote.

In a script, wrap the job in `hap::batch` so that an error ends Magic with
status 1 (the error on stderr) and a job that runs through with status 0;
Magic on its own reports an error in a script and still exits 0:

    # job.tcl:  hap::batch { hap::cell c2 -drive 1; hap::views hap_c2_1 }
    PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile <repo>/hapcel.magicrc job.tcl

## make

`make` builds and signs off every cell of the catalogue in parallel (one job a
core by default, `make -jN` to choose), one run folder per cell and step, a
progress line per cell and step (`hap: hap_c2a_2 lvs-kit ok (4.1 s)`), and
ends with one summary: a row per cell (sites, area, DRC, LVS, delay and energy
at typ and slow) above its kit neighbour's; it exits 1, naming them, when a
step failed or did not run (its log in `build/logs/` missing or without its
pass line) or a figure is missing.  `make CELL=hap_c2a_2` does one
cell (`CELL="a b"` several); an unknown cell is an error naming the catalogue.
Each step is a target, for all cells or one (`make lvs`, `make lvs-hap_dly2_1`):

| target | what | output |
|---|---|---|
| `views` | generator, views, Magic DRC | `build/views/<cell>/` |
| `drc` | kit DRC (run_drc.py --no_density, every report database counted) | `build/drc/<cell>/` |
| `lvs` | kit LVS (run_lvs.py) and Magic + netgen vs the CDL written from the circuit | `build/lvs/<cell>{,-magic}/` |
| `likeness` | no kit cell is a twin | `build/logs/<cell>.likeness.log` |
| `sim`, `energy` | extracted cell vs its Verilog model (typ, slow); energy vs Σ C·V² | `build/sim/<cell>/` |
| `abut` | one abutment array: every cell beside every other and the kit neighbours | `build/drc/abut/` |
| `lib` | Liberty for every cell at every corner, then the Verilog models and merged views | `libs.ref/hapcel/`, `cells/<cell>/` |
| `block` | the routed block | `build/block/` |
| `summary`, `times`, `cells` | the summary table; each step's wall time; the catalogue | screen |
| `c2-sweep` | C-element circuits and sizes against the kit gates, schematic level (`C2_ARGS="-quick 1"`) | `build/bench/c2_sweep/`, read in `reports/c2_choice.md` |
| `wrapper` | one wrapper to its row (`W=C CTL=4 DATA=16 CORNER=typ`) | `build/wrapper/<design>/` |
| `wrappers` | every kind at one size and corner (`CTL`, `DATA`, `CORNER`), a process each | `study/wrappers_<ctl>x<data>_<corner>.csv` |
| `study` | every kind at every size and corner of spec.tcl, ranked (`hap::study`) | `study/hapcel_study.csv`, `.svg`, `reports/study.md` |

Step logs are `build/logs/<cell>.<step>.log`.  Every bench runs its ngspice
jobs through one pool (`hapsim::pool`, `sim/common.tcl`), one
single-threaded ngspice a job, as many as `-jobs N` or else make's `-j`,
never more than `nproc` (`hapsim::jobs`).  Without either, the characterizer
runs one at a time, the independent bench and the C-element sweep take the
cores the load average leaves free; the delay sweep's and the pulse benches'
`-jobs` is 2 by default (the pulse benches never run more than 3).

## Library views

Laid out as the kit ships its own (`libs.ref/sg13g2_stdcell/<view>/`):

| path | what |
|---|---|
| `libs.ref/hapcel/lib/hapcel_{typ_1p20V_25C,slow_1p08V_125C,fast_1p32V_m40C}.lib` | one Liberty a corner, every cell, 7x7 tables on the kit's own index values |
| `libs.ref/hapcel/lef/hapcel.lef` | every cell's LEF |
| `libs.ref/hapcel/verilog/hapcel.v` | every cell's Verilog model with specify |
| `libs.ref/hapcel/cdl/hapcel.cdl` | every cell's CDL, written from the circuit |
| `cells/<cell>/` | the cell's CDL written from the circuit, LEF, Verilog model and datasheet |

Yosys reads the Liberty with `read_liberty -lib`, as ORFS and LibreLane do for
a cell library: the C-elements have a statetable and no `function`, so they
come in as black boxes that synthesis never maps logic onto (a C-element is
not a Boolean function).

## The routed block

`make block` places and routes `block/hap_fifo.v` in ORFS on ihp-sg13g2: the
control of a four-stage two-phase FIFO using every catalogue cell (four
hap_c2_1 stages; hap_c2_2 and hap_c2_4 watching the channels in and out (a
C-element over a request and its acknowledge settles when the channel does);
hap_dly2_1 as the matched delay between stages 1 and 2;
hap_c2a_1 and hap_c2a_2 as pause gates on the request in and out, P tied to
`run`: a falling request passes at once, a rising one only while `run` is 1,
so stopping neither makes nor loses an event; hap_pgen_1 making stage 1's
latch pulse from its output, as wrapper A does; hap_arrdet4_1 over the four
stage outputs, its select through a second hap_dly2_1, as wrapper C does).
Its merged GDS passes the kit's
DRC and LVS (each hap cell compared as a cell), and OpenSTA times a path
through every input of every cell at typ, slow and fast with the corner's
Liberty and RC extraction.  The handshake loops are cut at the acknowledge
inverters in STA (see `block/sta.tcl`).

## The wrappers

`hap::wrapper KIND -ctl N -data M -corner C` builds a micropipeline control
wrapper's structural netlist from the catalogue (`wrapper/wrapper.tcl`), has
ORFS place and route it as written (`flow/`), checks that the routed netlist
is the one that went in, signs the merged GDS off with the kit's DRC and LVS
(hap cells compared as cells), extracts it with Magic (parasitic C) and
simulates the extraction in ngspice (`wrapper/bench.tcl`), with a progress
line per step, then prints its row: energy per two-phase cycle from the
wrapper's supplies and its control part (the data flops' supply taken out),
Cin[N-1] -> Dout[M-1] delay, GC width (mean, least), routed core and cells'
area, and each check's verdict (one GC pulse an event and no glitch, Cout's
toggle and phase, Dout, GC's swing at the clocks, min_pulse_width, every
flop's setup and hold, the settled state, supply energy against sum C·V²,
DRC, LVS, netlist).  A row with a failed check is printed as failed.

`make wrappers` (`tclsh wrapper/rows.tcl`) at 4 x 16, typ, written to
[study/wrappers_4x16_typ.csv](study/wrappers_4x16_typ.csv); what each rival is
and costs, and the bench: [reports/wrappers.md](reports/wrappers.md).

<!-- rows of study/wrappers_4x16_typ.csv (make wrappers) -->
| kind | what | fJ/cycle (control) | delay ps | GC ps | core um² |
|---|---|---|---|---|---|
| C  | hap_arrdet4_1, select through hap_dly2_1 | 2822.5 (613.6) | 729.3 | 1054.8 | 2972.0 |
| A  | hap_c2_1 tree, hap_pgen_1 | 2885.6 (685.7) | 798.4 | 700.8 | 2997.4 |
| K2 | kit and4 + nor4 + mux2, dlygate4sd3 | 2934.4 (686.3) | 810.1 | 1022.8 | 2972.0 |
| K1 | kit-gate C-elements, kit xor2 + dlygate4sd3 | 2999.3 (802.2) | 1015.9 | 964.1 | 3293.1 |
| B  | kit-gate C-elements, hap_pgen_1 | 3011.8 (767.8) | 1007.4 | 702.5 | 3048.2 |

Every row passes every check; ranked by energy, then delay, then area
(`hapw::rank`, printed by `make wrappers`): C, A, K2, K1, B.  `hap::wrapper` takes 2 min 1 s a wrapper at 4 x 16 on two cores
(`taskset -c 0,1 tclsh wrapper/run.tcl C -force 1`, measured with four
measured events; the bench now runs two), half of it ORFS, half the bench;
with its layout unchanged, only the bench runs.  A 4 x 16 row is about 300
CPU-seconds: ORFS 122 (pin access 52 of it), kit DRC 47, LVS 11, extraction
17, bench 96, device-capacitance deck 9 (A, one row made alone).

### The study

    hap::study -ctl {2 4 8} -data {16 64} -corners {typ slow}
    tclsh wrapper/study.tcl ?-ctl {..}? ?-data {..}? ?-corners {..}? ?-kinds {..}? ?-jobs N? ?-force 1? ?-out DIR?
    make study

runs `wrapper/run.tcl` for every kind, size and corner asked for: a size of
a kind is a chain of its corners (the first makes the layout, the next reuse
it), as many sizes at once as `-jobs` (default: make's `-j`, else the free
cores), a progress line a finished row with the time so far and an estimate
of what is left.  It is resumable: a layout or row whose inputs are unchanged
is reused, so a second call, or one after an interrupted run, makes only
what is missing.  It prints the table and a ranking for each size and corner
(least energy per two-phase cycle, then least Cin-to-Dout delay, then least
core area; a failed row is listed, never ranked) and writes the CSV, an SVG
plot (energy and delay against ctl, a panel per data width, a line per kind,
at the first corner asked for) and a report.  The whole study writes
`study/hapcel_study.csv`, `study/hapcel_study.svg` and `reports/study.md`; a
part of it writes the same three under `-out` (default `build/study`).  A
value not offered is an error naming what is; exit 0 when every row passed,
3 when one failed a check, 1 when a step could not run.  The whole study has
not been run yet (UNMET.md): its 60 rows are about 6 CPU-hours by the 4 x 16
figures above.

## The GC pulse

`tclsh sim/pulse.tcl -report reports/gc_pulse.md` runs the two GC pulse
checks on the extracted cells (`tests/65_pulse` runs them in CI and compares
the committed report):

- **Wrapper A's loop.** hap_pgen_1's A toggles; its Z (GC) clocks a kit
  sg13g2_dfrbp_1 whose D is A, and Q (Cout) returns to B through 0 to 4
  hap_dly2_1.  At every setting and corner (typ, slow) the GC width equals the
  sum of the loop's parts simulated alone (CLK→Q, the added delay, B→Z with
  the inner chain), each fed the slew and load it sees in the loop; the ripple
  over 8 events stays within its bound; GC is wider than the flop's
  min_pulse_width in the kit's Liberty (with the spec's derates) and reaches
  both rails within 10 % of VDD at CLK.  With n1, the chain's inner node, cut
  in the layout, the pulse never ends and the bench fails (LVS fails too).
- **Wrapper C's arrival detection.** hap_arrdet4_1 over every order of its
  four inputs (and two or four together), both phases, at typ and slow: Z
  rises only after the last input and shows no glitch above 10 % of VDD
  before it, and each phase change brings Z down without a rebound.

The tolerances and why they are what they are: `spec.tcl` (`pulse`).

## In your design

Two recipes bring Hapcel into a design on ihp-sg13g2; `tests/93_recipes` runs
both on `recipes/hap_demo.v` (every catalogue cell, instantiated by name beside
RTL that synthesis maps onto kit cells) with `tclsh recipes/run.tcl
orfs|librelane` and checks that the flow finished, DRC (count), LVS (verdict)
and antenna are clean, and every hap instance is in the final netlist.  Both
take the Liberty, LEF, models and CDL from `libs.ref/hapcel/` and each cell's
GDS from `build/views/` (`make views`).

**ORFS** (`$FLOW_HOME`, platform ihp-sg13g2): in your design's config.mk, with
`HAPCEL` set to your Hapcel checkout, add ([recipes/orfs/config.mk](recipes/orfs/config.mk)):

<!-- BEGIN ORFS RECIPE -->

    HAPCEL_CELLS := $(shell tclsh $(HAPCEL)/scripts/catalogue.tcl cells)
    export ADDITIONAL_LEFS      += $(HAPCEL)/libs.ref/hapcel/lef/hapcel.lef
    export ADDITIONAL_GDS       += $(foreach c,$(HAPCEL_CELLS),$(HAPCEL)/build/views/$(c)/$(c).gds)
    export ADDITIONAL_TYP_LIBS  += $(HAPCEL)/libs.ref/hapcel/lib/hapcel_typ_1p20V_25C.lib
    export ADDITIONAL_SLOW_LIBS += $(HAPCEL)/libs.ref/hapcel/lib/hapcel_slow_1p08V_125C.lib
    export ADDITIONAL_FAST_LIBS += $(HAPCEL)/libs.ref/hapcel/lib/hapcel_fast_1p32V_m40C.lib
    export CORNERS               = typ slow fast
    export DONT_USE_CELLS       += $(HAPCEL_CELLS)
    export POST_SYNTH_TCL        = $(HAPCEL)/recipes/orfs/hap_keep.tcl
    export CDL_FILE              = $(PLATFORM_DIR)/cdl/sg13g2_stdcell.cdl $(HAPCEL)/libs.ref/hapcel/cdl/hapcel.cdl

<!-- END ORFS RECIPE -->

The platform builds each corner's Liberty list from ADDITIONAL_TYP/SLOW/FAST_LIBS
(it ignores ADDITIONAL_LIBS); CORNERS has OpenROAD time all three.  CDL_FILE
gives OpenROAD's write_cdl the hap cells' subcircuits beside the kit's
(without it ORFS's `6_final.cdl` target stops: `[ERROR ODB-0287] Master
hap_c2_2 was not in the masters CDL files`).  The LVS of the routed design
(the platform sets no KLayout LVS deck; these are the lines in
recipes/orfs/config.mk, from the flow's folder, after `make ... finish`):

    make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<your config.mk> run RUN_SCRIPT=$HAPCEL/recipes/orfs/hap_cdl.tcl
    cat results/ihp-sg13g2/<design>/base/6_final.cdl <CDL_FILE's files> > <design>_lvs.cdl
    $PYTHON_EXE $HAPCEL/scripts/kit_lvs.py --deep results/ihp-sg13g2/<design>/base/6_final.gds <design>_lvs.cdl <design> lvs

`hap_cdl.tcl` is ORFS's own CDL step with `-include_fillers`: the platform's
decap fillers (sg13g2_decap_4/8) hold transistors, which the layout has and a
CDL without fillers lacks (the deep LVS then reports NoMatch).  The
recipe's demo runs with the platform's fillers, and `tests/93_recipes` runs
these lines on it.  The hap
cells are dont_use, so synthesis maps no logic onto them (to ABC, hap_pgen_1 is
an XOR and hap_dly2_1 a buffer), and `hap_keep.tcl`, run after synthesis,
connects the supplies and then marks every hap instance dont_touch
(global_connect skips dont_touch instances), so no step removes, resizes or
swaps one.

**LibreLane** 3.0.12 (`make setup` installs it in `build/librelane-venv`; 3.0.13
and newer stop at their first STA step on this OpenROAD) runs on the installed
tools: `. build/librelane-venv/bin/activate; librelane --manual-pdk --pdk-root
$PDK_ROOT --pdk ihp-sg13g2 recipes/librelane/config.yaml` (activated: LibreLane
runs its helper scripts as `python3`, and another python3 first on PATH, a
pyenv's, stops them with "SRE module mismatch").  The config gives `LIB` one
entry per corner with the kit's and that corner's Hapcel Liberty (`EXTRA_LIBS`
would feed one file to every corner), `EXTRA_LEFS`, `EXTRA_GDS` (one a cell),
`EXTRA_VERILOG_MODELS` (`hapcel.v`: the functional models with specify, which
the linter and Yosys read as they are; each carries `/// sta-blackbox`, so
OpenSTA times the cells from the Liberty), `EXTRA_SPICE_MODELS`/`EXTRA_CDLS`
(`hapcel.cdl`, for LVS), `EXTRA_EXCLUDED_CELLS: ["hap_*"]` and
`RSZ_DONT_TOUCH_RX: "^hap_"` (name your hap instances `hap_…`).  LibreLane
signs off as usual: Magic and KLayout DRC, Netgen LVS, the antenna check.
LibreLane's LVS compares the hap cells as black boxes (the top-level wiring);
the transistor-level check of each cell is `40_lvs`, and the ORFS recipe's
kit LVS compares every hap cell as a cell.

## Layout of the repository

| path | what |
|---|---|
| `hapcel.magicrc`, `tcl/hap/` | the `hap` package: `catalogue.tcl`, `logic.tcl` (what derives from a function), `hap.tcl` (`hap::cell`, `hap::cells`, `hap::batch`), `row.tcl` (row template), `draw.tcl` (drawing procs), one generator a family (`c2.tcl`, `c2a.tcl`, `pgen.tcl`, `arrdet4.tcl`, `dly2.tcl`), `views.tcl` (`hap::views`, extraction, Magic DRC) |
| `spec.tcl` | the one spec file: corners, limits, derates, characterization grid, targets, the block's SDC |
| `scripts/` | kit-deck glue in KLayout Python (DRC, LVS, abutment array, likeness, row measurement, LEF check), Magic/Tcl drivers, the summary, datasheets and library views |
| `sim/`, `char/`, `bench/` | function, energy and GC pulse benches (`sim/pulse.tcl`: wrapper A's loop, wrapper C's arrival orders), the characterizer, the independent re-simulation bench |
| `recipes/` | the ORFS and LibreLane recipes, their small design `hap_demo.v`, `run.tcl` (runs and signs off a recipe, on `flow/orfs.tcl`) |
| `flow/` | the ORFS runner every placed-and-routed design shares (`orfs.tcl`, namespace `hapflow`: timed steps, the ORFS call, CDL and areas, LVS netlist, kit DRC and LVS, reuse), the ORFS config for a netlist that goes in as written (`config.mk`, driven by `HAP_*` variables), its OpenROAD hooks and scripts (`keep.tcl`, `pdn.tcl`, `post.tcl`, `rcx.tcl`) and the SDC from spec.tcl (`sdc.tcl`) |
| `block/` | the routed block: `hap_fifo.v`, `run.tcl` (its run on `flow/`), `sta.tcl`, `checks.tcl` |
| `wrapper/` | the wrappers: `wrapper.tcl` (the rivals and their netlists from the catalogue), `run.tcl` (`hap::wrapper`: layout, sign-off, extraction, row), `bench.tcl` (the bench, its figures and checks), `rows.tcl` (every kind at one size into a CSV), `study.tcl` (`hap::study`: every size and corner, ranked, CSV, plot, report) |
| `study/` | the wrapper rows, committed (`wrappers_4x16_typ.csv`; the whole study's `hapcel_study.csv` and `.svg` once made) |
| `tests/` | `NN_name.test.tcl`, run by `tests/run.tcl` (each file in its own tclsh, a stage's files at once); `tests/faults/` the planted damages, each a deliberate test bug that says so in its first lines (`damage.py`: damaged layouts; `cdl_damage.tcl`: damaged CDL copies; `cut_netlist.tcl`, `func_nolint.tcl`, `swap_ab.tcl`: damaged netlists and a bench run blind to one check); `magic_eval.tcl` (the Magic driver of 05_views); `tests/cases/` fixtures written here (with the scripts that write them) |
| `reports/` | short committed reports: row measurement, pre_layout decision, each cell against its kit neighbour (and `kitref/`: the kit neighbours' Liberty at typ and slow, for the targets and datasheets; not a library to use: its cells carry the hap cells' names), the delay element's circuit choice, the GC pulse, the wrappers |

## Sign-off steps (each a test that turns CI red)

CI (`make test`, `tests/run.tcl`) runs the central cells (c2, c2a, pgen,
arrdet4) through every step first, then the routed block, the recipes and the
wrappers, then the other cells, and stops at the first stage that fails,
naming each failed check with its cell and step.  Within a stage the files run
at once, each in its own tclsh (at most twice the cores; a file that reads
what another leaves in `build/` waits for it); every line is shown after its
file's name, and the run ends with each file's wall and CPU time.  A check
passes only on a true boolean with no error (an empty or other result fails;
`00_lib` tests the driver itself).

| step | test |
|---|---|
| the test driver: a check's verdict, a file that stops or exits early | `00_lib` |
| generator, views, Magic DRC, bad input, determinism, the newcomer's findings | `05_views` |
| row template vs the kit's cells; each cell follows it | `10_row` |
| kit DRC, in one kit run a stage: each cell alone, its Metal1-space damage, one abutment array of every cell so far with the kit neighbours (`tests/drc_batch.py`: one batch GDS, the layouts 200 µm apart under cell prefixes of their own; every item given back to the layout that holds it, one held by none fails) | `30_drc` |
| kit LVS and Magic+netgen LVS vs the CDL written from the circuit (the kit's cases of a stage in one deep-mode run of its run_lvs.py, `tests/kit_lvs_batch.py`, each case a circuit of its own judged on its own pair; `kit_lvs.py` itself on each cell, agreeing with the batch); each says match, `FAIL netlists do not match`, `FAIL port order differs` (the CDL's `.SUBCKT` order against the catalogue's, and Magic's against the layout's) or `FAIL no verdict` (exit 2: an input missing or unread, a tool failing, a verdict not understood) | `40_lvs` |
| extracted cell vs the Verilog model in Icarus, typ and slow | `50_sim` |
| energy: supply integral vs Σ C·V² | `60_energy` |
| GC pulse: width = CLK→Q + loopback + B→Z (each simulated alone), ripple, the flop's min_pulse_width, swing, the loop's event order (the pulse ends through B's chain); hap_arrdet4_1 over every arrival order, both phases | `65_pulse` |
| Liberty: independent bench at each table's corners and centre (an arc run from two starts, its energy a band), caps (each range's two ends: the edges the file names there, run again), leakage, max_capacitance, area; specify delays; every corner named as made from today's extractions by today's characterizer (their sha256 in the file) and sealed (the sha256 of its values, its last line: a figure changed at any point since it was written is caught); the typ corner made again, every figure within 1 % or 0.5 ps (slow and fast are not made again in CI: UNMET.md) | `70_liberty` |
| Liberty writer's worst values (default group, max_capacitance), the Verilog models' delays against the Liberty (a missing or extra table, the 0.5 ps window), Yosys and OpenSTA read every corner with no warning (the gates on damaged copies) | `71_liberty_gates` |
| committed LEF = regenerated; every pin and OBS shape on its layer | `75_lef` |
| the catalogue's targets (drive-2 slope, delay element, fast cells against the kit neighbour: its Liberty in `reports/kitref/`, made by `tclsh char/char.tcl -kitref 1 -cells {hap_c2_1 hap_c2_2 hap_c2_4 hap_c2a_1 hap_c2a_2} -corners {typ slow} -outdir reports/kitref` and held to today's characterizer, today's neighbour netlists and its seal); every target names a catalogue cell; the datasheets' tables name their command | `80_targets` |
| no kit cell is a twin (XOR of Activ, GatPoly, Metal1) | `85_likeness` |
| routed block: DRC, LVS, netlist kept, STA through every cell at every corner; `make`'s summary on made-up logs (a failed or a missing step exits 1) | `90_block` |
| the wrapper bench's checks on made-up waveforms: each limit's sides, one item failing, worst and least | `94_wrapper_gates` |
| the five wrappers at 4 x 16 typ made again: DRC, LVS, netlist kept, bench netlist = extraction, every check, rows vs the committed CSV; bad input; `hap::wrapper` in Magic | `96_wrapper` |
| the A and C rows re-simulated by an independent bench (`bench/wrapper_bench.tcl`) within 5 % | `97_wrapper_bench` |
| `hap::study`: bad options, ranking per size and corner in both orders, failed rows never ranked, CSV, plot and report on rows written in the test; end to end on the 4 x 16 typ rows (every row reused), then with one row removed as an interrupted run leaves it (only that row made again) | `98_study` |
| spec file vs the SDC, derates, limits and corner/RC pairs the block and STA used | `92_spec` |
| recipes on a small design: finished, DRC, LVS (ORFS: config.mk's LVS lines, the platform's decap fillers in the CDL), antenna, hap instances kept, README block = config.mk, per-corner LIB, models survive LibreLane's clean-up | `93_recipes` |
| the figures reported here and in the datasheets vs fresh benches and the Liberty | `95_report` |

Damaged copies must each be caught by the step that owns them (each made by
a script under `tests/faults/` or by the test itself, and each saying in its
first line that it is a deliberate test bug): for every cell a Metal1 space
cut (DRC, alone and inside an abutment array), the only contact of a node
removed and an inner node cut (LVS, simulation); each cell's CDL with its
first device's W and L just past the LVS tolerance above and below (netgen:
1 %, the kit's setup; the kit's KLayout deck sets none for MOS devices, so
KLayout's relative 1e-6 applies) and W just inside (passes), and two
`.SUBCKT` ports exchanged (both LVS flavours); hap_c2a_1 with A and P swapped
(LVS and simulation); hap_dly2_1 with an inner node of its chain cut (LVS and
simulation); hap_pgen_1 with n1, its chain's inner node, cut (LVS and the GC
bench: the pulse never ends) and with A and B swapped (the GC bench: the
pulse ends through the wrong chain); an arrival detector that ignores one
input (the arrival bench); a LEF pin moved, on a layer the layout has no
metal on, or its OBS removed; Liberty copies with a delay halved, a
far-corner value doubled, a capacitance or max_capacitance doubled, edges or
senses swapped (the bench), and any corner's file with one figure moved at
an inner point of a table (the characterizer made again); a wrapper's bench
netlist with a capacitor changed, a device dropped, a control cell on the
data flops' supply or a data flop off it (the extraction check), a wrapper
row with a figure just past 1 % (the CSV check) or with its energy, delay or
GC width doubled (the independent bench).  A missing, unreadable or garbled
input to a gate is a failure of its own ("no verdict"), never a pass or a
caught damage.  Every gate's limit has cases just past and just inside it,
on each side and of each kind; a gate over several cells, corners or items
has a case with one of them failing; each worst or least value is tested on
unequal inputs in both orders.

## Decisions worth knowing

- **pre_layout=1 on extracted netlists.** Magic's ihp-sg13g2 extraction leaves
  gate-to-source/drain capacitance to the model; `pre_layout=0` would remove it
  with nothing to put it back (kit cells extracted this way: 3.7 % delay error
  against the kit Liberty with 1, 6.3 % with 0; `tclsh sim/prelayout.tcl`).
  See `reports/prelayout.md`.
- **State-holding cells in Liberty** are a `statetable` with the output's
  `state_function`, and combinational arcs: OpenSTA times through them, Yosys
  reads them as black boxes.  As in the kit, a pin whose arcs need more than
  one state of the other inputs (A of hap_c2a: Z falls with P low or high)
  gets a timing group per state (`when`, `sdf_cond`) and a default group.
  P of hap_c2a has a rising arc only: its falling edge never moves Z.
- **Leakage** counts the power delivered through the inputs, as the kit's does.
- **Passive input power** (the energy of an input edge that leaves the output
  alone) is in the Liberty of a cell that holds state, as the kit gives its
  flops input-pin power: half of a C-element's input events are such edges.
  A gate (hap_pgen_1, hap_arrdet4_1, hap_dly2_1) has none, as the kit's gates
  have none.
- **Pin capacitance.** A pin's `capacitance` is the mean of its charge / VDD
  over the edges that count for its power (a gate: those that move the output,
  as its timing does; a cell that holds state: every edge), its
  `rise/fall_capacitance_range` the least and greatest over every edge, those
  that leave a gate's output alone and the edge from an idle cell too. On
  hap_arrdet4_1 the edges that leave Z alone load less than those that move
  it: A's `capacitance` is 5.26 fF at typ (the mean over the edges that move
  Z), its rise range 3.83 - 5.38 fF and fall range 4.01 - 5.39 fF, the low
  ends edges that leave Z low (A rising with B and D high; A falling with D
  and S high) (`libs.ref/hapcel/lib/hapcel_typ_1p20V_25C.lib`, made by `make
  lib`). Beside each range the file names the edge at each end (its state, its
  start, its table point); the bench runs those edges again from that start
  and both ends must agree within its range gate.
- **History.** A node left floating between two off devices holds what the
  last events left there, and an edge's energy and its pin's charge move with
  it (hap_arrdet4_1's 4-high stacks and its OAI).  The bench runs each arc
  from two starts (a lead-in from a neighbouring state's DC point, and walked
  in from all-others-low as arrivals come) and the Liberty must lie in that
  band.  A phase pin (hap_arrdet4_1's S: hap::phase_pins, the input the
  energy cycle moves after the arrivals) is characterized as it comes in use,
  right after the arrivals (char::plan's comment, char/decks.tcl, gives the
  two figures of S's rise with all inputs high).
- **pSD** is written as the kit's cells draw it (one band over the p devices)
  through Magic's mask hints; Magic's own bloat leaves notches against a
  neighbour.

## Licence

Apache License 2.0 ([LICENSE](LICENSE)), the licence of the IHP SG13G2 kit itself.
