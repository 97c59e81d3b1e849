# Hapcel

An open asynchronous standard-cell library for IHP SG13G2 (ihp-sg13g2 kit), and
the study that ranks two-phase micropipeline control wrappers on it.  Cells are
drawn by Magic Tcl generators from the kit's own device generators, signed off
with the kit's DRC and LVS decks, extracted, simulated and characterized.

This release carries the spine: **hap_c2_1**, the symmetric 2-input Muller
C-element, through every sign-off step.  What is not built yet is listed in
[UNMET.md](UNMET.md) (CI prints it on every run).

## Two commands (a fresh `chip` machine, as root)

    make setup && make         # main job: hap_c2_1's views, sign-off, one-screen summary
    make setup && make test    # the test suite (.ci/run calls `make test`)

`make setup` installs the Debian packages the project uses beyond the machine's
EDA tools (tcl, make) and checks that magic, netgen, klayout, ngspice,
iverilog, yosys, openroad, sta, `$PYTHON_EXE` with the klayout module, the kit
under `$PDK_ROOT` and ORFS under `$FLOW_HOME` are there.  Every package the
mission names is served here; nothing was substituted.

## hap_c2_1 at a glance

8 sites (3.84 x 3.78 um, 14.52 um²), the width of sg13g2_xor2_1.  Magic DRC 0,
kit DRC 0 alone and in an abutment array with kit cells, kit LVS and
Magic+netgen LVS match the hand CDL.  Beside the kit-gate C-element
(2 sg13g2_a21oi_1 + 2 sg13g2_inv_1), extracted, slew 0.0186 ns, load 10 fF:

| corner | design | A→Z rise / fall (ps) | energy per cycle (fJ) | area (um²) |
|---|---|---|---|---|
| typ (1.20 V, 25 C, mos_tt) | hap_c2_1 | 170 / 178 | 40.9 | 14.52 |
| typ | kit gates | 160 / 125 | 61.3 | 29.03 |
| slow (1.08 V, 125 C, mos_ss) | hap_c2_1 | 273 / 278 | 32.8 | 14.52 |
| slow | kit gates | 251 / 197 | 49.2 | 29.03 |

Energy per two-phase cycle (Z up and down) from integrating the VDD current in
ngspice, cross-checked against the sum of C·V² over the switched nodes.  The
datasheet is [cells/hap_c2_1/README.md](cells/hap_c2_1/README.md).

## In Magic

    PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile <repo>/hapcel.magicrc

    hap::cell c2 -drive 1      ;# writes hap_c2_1.mag in the current folder
    hap::views hap_c2_1        ;# hap_c2_1.gds .lef .cdl (the hand one) .pex.spice

An unknown family, a drive not offered or a bad option is an error naming what
is offered; any kit but ihp-sg13g2 is reported as `nokit`.  Two runs write the
same .mag, GDS, LEF and extraction bytes.

In a script, wrap the job in `hap::batch` so that an error ends Magic with
status 1 (the error on stderr) and a job that runs through with status 0;
Magic on its own reports an error in a script and still exits 0:

    # job.tcl:  hap::batch { hap::cell c2 -drive 1; hap::views hap_c2_1 }
    PDK=ihp-sg13g2 magic -dnull -noconsole -rcfile <repo>/hapcel.magicrc job.tcl

## Licence

Apache License 2.0 ([LICENSE](LICENSE)), the licence of the IHP SG13G2 kit itself.

## Layout of the repository

| path | what |
|---|---|
| `hapcel.magicrc`, `tcl/hap/` | the `hap` package: `hap.tcl` (catalogue, `hap::cell`), `row.tcl` (row template), `draw.tcl` (drawing procs), `c2.tcl` (the c2 generator), `views.tcl` (`hap::views`, extraction, Magic DRC) |
| `cells/<cell>/` | per cell: hand CDL, committed LEF, Verilog with specify, datasheet |
| `lib/` | Liberty from ngspice: `hapcel_typ_1p20V_25C.lib`, `hapcel_slow_1p08V_125C.lib` |
| `spec.tcl` | the one spec file: corners, limits, derates, characterization grid, the block's SDC |
| `scripts/` | kit-deck glue in KLayout Python (DRC, LVS, abutment array, damage, likeness, row measurement, LEF check), Magic/Tcl drivers |
| `sim/`, `char/`, `bench/` | function and energy benches, the characterizer, the independent re-simulation bench |
| `block/` | the routed block: a 4-stage two-phase control ring with hap_c2_1 and kit cells (OpenROAD flow) |
| `tests/` | `NN_name.test.tcl`, run in order by `tests/run.tcl`; `tests/cases/` fixtures written here |
| `reports/` | short committed reports: row measurement, pre_layout decision, C-element comparison |

## Sign-off steps (each a `make` target and a test that turns CI red)

| step | target | test |
|---|---|---|
| generator, views, Magic DRC, bad input, determinism | `views` | `05_views` |
| row template vs the kit's cells | — | `10_row` |
| kit DRC (every report database counted), alone and abutted | `drc` | `30_drc` |
| kit LVS and Magic+netgen LVS vs the hand CDL | `lvs` | `40_lvs` |
| extracted cell vs the Verilog model in Icarus, typ and slow | `sim` | `50_sim` |
| energy: supply integral vs Σ C·V² | `energy` | `60_energy` |
| Liberty, independent bench, specify delays, regeneration | `lib` | `70_liberty` |
| committed LEF = regenerated; pins on their Metal1 | `views` | `75_lef` |
| no kit cell is a twin (XOR of Activ, GatPoly, Metal1) | `likeness` | `85_likeness` |
| routed block: DRC, LVS, netlist kept, STA | `block` | `90_block` |
| spec file vs the SDC, derates, limits and corner/RC pairs the block and STA used | `block` | `92_spec` |
| the figures reported here vs fresh benches and the Liberty | — | `95_report` |

Damaged copies (a Metal1 space cut, the only contact of a node removed, an
inner node cut, a LEF pin moved, a Liberty delay halved) must each be caught by
the step that owns it; every tolerance has cases just past and just inside it.

## Decisions worth knowing

- **pre_layout=1 on extracted netlists.** Magic's ihp-sg13g2 extraction leaves
  gate-to-source/drain capacitance to the model; `pre_layout=0` would remove it
  with nothing to put it back (kit cells extracted this way: 3.7 % delay error
  against the kit Liberty with 1, 6.3 % with 0).  See `reports/prelayout.md`.
- **The C-element in Liberty** is a `statetable` with Z's `state_function`, and
  two positive-unate combinational arcs A→Z, B→Z: OpenSTA times through it,
  Yosys reads it as a black box.  See the Liberty header.
- **pSD** is written as the kit's cells draw it (one band over the p devices)
  through Magic's mask hints; Magic's own bloat leaves notches against a
  neighbour.
