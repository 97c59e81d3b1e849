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
    }
    derates {early 0.95 late 1.05}
    sdc {
        clock_name vclk clock_period 10.0 clock_uncertainty 0.05
        input_delay 0.5 output_delay 0.5 input_transition 0.1 load 0.01
    }
    sim {load 0.01 phase 2.0 cv2_rel_tol 0.35 cv2_abs_fj 0.5}
    extracted {pre_layout 1}
    likeness {twin_limit 0.05}
    targets {
        drive_slope {hap_c2a_2 {of hap_c2a_1 max 0.55}}
        delay_element {hap_dly2_1 {kit sg13g2_dlygate4sd3_1 slew 0.0966 load 0.0234}}
    }
}
# corners: the kit's own three for its 1.2 V cells; lib is the Hapcel Liberty of the
#   corner, kitlib the kit's, rc the block's parasitic extraction rules.
# limits, char: the kit's own: max_transition, and max_capacitance and loads for a
#   drive-1 cell (a drive-n cell's are n times them, but the first load, as in the
#   kit's Liberty); slews and loads are the kit's 7x7 index values.
# sim: transistor-level benches (sim/): output load (pF) of the function, energy and
#   kit-gate comparison benches; time between input events (ns); relative and absolute
#   (fJ) tolerance of the supply-energy vs sum(C*V^2) cross-check.
# extracted: MOS model switch for layout-extracted netlists (why: reports/prelayout.md).
# likeness: a cell is a kit cell's twin when Activ, GatPoly and Metal1 each differ from it
#   by at most this fraction, area(xor)/area(or), in some orientation (closest two distinct
#   kit cells: 0.19, see scripts/kit_likeness.py).
# targets: figures the catalogue's cells must meet (tests/80_targets, typ Liberty):
#   drive_slope: a cell's delay grows with load at most `max` times as fast as `of`'s;
#   delay_element: at (slew, load) the cell's delay is at least the kit cell's, its
#   area and internal energy per transition less.
