/************************************************************************
 Hapcel hapcel_typ_1p20V_25C: hap_c2_1, written by char/char.tcl (ngspice-45, kit models
 mos_tt, 1.20 V, 25 C); do not edit, regenerate:
 `tclsh char/char.tcl -outdir lib`, then `tclsh char/specify.tcl` for the .v.
 Netlist: hap_c2_1.pex.spice sha256 cfb661ab3031158b1ee8da028f8af4a7fe6641cb76c07cbaccf2d1ec14cb03b4,
 extracted; kit MOS cards given pre_layout=1 (spec.tcl extracted, reports/prelayout.md).

 C-element model.  Z takes A's value when A == B and holds otherwise.  The
 cell is a statetable (A B -> IQ, IQ held while A != B) with Z's
 state_function IQ, the form the kit uses for its clock-gate latches, so the
 function is on record; no `function` attribute, so Yosys reads it as a
 black box and never maps logic onto it.  Timing is two combinational,
 positive_unate arcs A->Z and B->Z (a C-element only ever passes an input's
 own edge to Z), which OpenSTA times through like a buffer.  cell_rise and
 rise_transition of an arc are measured with the other input already high
 (the only way that edge moves Z), cell_fall and fall_transition with it
 already low; so the arcs carry no `when`.

 Method.  Linear input ramps, slew = the 20-80% time (index_1, ns);
 load = a capacitor on Z (index_2, pF); delays at 50%, transitions 20-80%
 of VDD, slew_derate 1.  Internal power (pJ per edge): supply energy of the
 edge less leakage, less VDD times the charge the load took from VDD (that
 share is switching power).  Input pins: internal power of edges that leave
 Z alone (at the first load index, with `when` the other input's value).
 Pin capacitance: charge the input source delivered per edge / VDD, mean
 over every slew, load and state (switching or not) of the edge; the range
 is min..max of those.  Leakage: supply current in each state the cell can
 hold, each held 200 us (stack nodes creep for tens of us through leakage);
 cell_leakage_power is the plain mean.
************************************************************************/

library (hapcel_typ_1p20V_25C) {
  comment : "Hapcel asynchronous cells for IHP SG13G2";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.20;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (hapcel_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.20;
  }
  default_operating_conditions : hapcel_typ_1p20V_25C;
  power_lut_template (POWER_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_5x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (hap_c2_1) {
    area : 14.5152;
    cell_footprint : "c2";
    cell_leakage_power : 136.861;
    leakage_power () {
      value : 153.742;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 140.375;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 80.577;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 164.364;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 138.965;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 143.145;
      when : "A&!B&Z";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L ,\
               H H : - : H ,\
               L H : - : N ,\
               H L : - : N ";
    }
    pin (IQ) {
      direction : "internal";
      internal_node : "IQ";
    }
    pin (Z) {
      direction : "output";
      state_function : "IQ";
      min_capacitance : 0.001;
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.134675, 0.216977, 0.351923, 0.722326, 1.10749", \
            "0.162542, 0.244405, 0.379405, 0.749938, 1.1347", \
            "0.237024, 0.319364, 0.454992, 0.826363, 1.21159", \
            "0.411566, 0.504225, 0.639803, 1.011, 1.39594", \
            "0.552273, 0.659321, 0.796586, 1.16775, 1.55299" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.041859, 0.139939, 0.331404, 0.866876, 1.4258", \
            "0.0419214, 0.139902, 0.331349, 0.867727, 1.42675", \
            "0.045741, 0.140801, 0.331418, 0.867012, 1.42689", \
            "0.0697901, 0.152141, 0.33515, 0.868391, 1.42733", \
            "0.0910913, 0.168309, 0.34127, 0.86947, 1.42996" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.147608, 0.21392, 0.309009, 0.563266, 0.826764", \
            "0.173177, 0.239238, 0.33445, 0.588744, 0.852251", \
            "0.238041, 0.306004, 0.401962, 0.656649, 0.920244", \
            "0.376684, 0.457077, 0.557312, 0.81304, 1.07685", \
            "0.475726, 0.57031, 0.676236, 0.933544, 1.19753" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0410549, 0.103218, 0.221864, 0.562076, 0.918475", \
            "0.0410416, 0.103228, 0.221866, 0.562043, 0.918392", \
            "0.0453133, 0.105235, 0.222394, 0.561841, 0.91824", \
            "0.0683116, 0.122211, 0.232066, 0.565599, 0.920567", \
            "0.088254, 0.141096, 0.243539, 0.569639, 0.9235" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.134536, 0.217026, 0.351886, 0.722151, 1.10746", \
            "0.162471, 0.24428, 0.379414, 0.749824, 1.13495", \
            "0.245213, 0.327227, 0.462624, 0.833724, 1.21941", \
            "0.42676, 0.519367, 0.653888, 1.02498, 1.41001", \
            "0.567069, 0.675892, 0.811129, 1.18111, 1.56677" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0419735, 0.139958, 0.331362, 0.868171, 1.42544", \
            "0.041884, 0.139732, 0.33135, 0.86806, 1.4256", \
            "0.0470834, 0.140995, 0.330814, 0.867638, 1.42528", \
            "0.0764399, 0.153418, 0.335208, 0.86944, 1.42663", \
            "0.0991353, 0.171949, 0.341725, 0.871279, 1.43027" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.148303, 0.214862, 0.309978, 0.564221, 0.827828", \
            "0.173128, 0.239154, 0.33434, 0.588648, 0.852147", \
            "0.250642, 0.318371, 0.414254, 0.668871, 0.932422", \
            "0.408544, 0.488567, 0.586948, 0.842502, 1.10697", \
            "0.516746, 0.612138, 0.715115, 0.970446, 1.23422" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0410563, 0.103284, 0.221931, 0.562211, 0.918568", \
            "0.0410662, 0.103248, 0.221853, 0.561847, 0.918409", \
            "0.0465215, 0.105456, 0.222371, 0.561827, 0.918208", \
            "0.0755483, 0.124545, 0.232468, 0.566952, 0.922015", \
            "0.0970404, 0.14615, 0.244051, 0.570008, 0.924546" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00757045, 0.00851457, 0.00876228, 0.00881338, 0.00882417", \
            "0.00716462, 0.00801177, 0.00832926, 0.0084298, 0.00844228", \
            "0.00675074, 0.00739574, 0.00783514, 0.00813016, 0.00820075", \
            "0.00773814, 0.00799501, 0.00836061, 0.00879196, 0.00896938", \
            "0.0100402, 0.0100217, 0.01031, 0.0107542, 0.0109811" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0178529, 0.018699, 0.0188501, 0.0189076, 0.0189327", \
            "0.0175665, 0.0183712, 0.0185746, 0.0186466, 0.0186712", \
            "0.0172432, 0.0179468, 0.0183054, 0.0184943, 0.0185433", \
            "0.0182391, 0.0185584, 0.0189492, 0.0193097, 0.0194262", \
            "0.020463, 0.0205028, 0.0208532, 0.0213054, 0.0214975" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00875563, 0.00971281, 0.00995269, 0.0099802, 0.00997953", \
            "0.00827502, 0.0090967, 0.00942515, 0.00951682, 0.00951893", \
            "0.00783658, 0.00841714, 0.00885899, 0.00915566, 0.00921834", \
            "0.0092569, 0.00943224, 0.00978937, 0.0101975, 0.0103583", \
            "0.0120315, 0.0119053, 0.0121127, 0.0125573, 0.0127646" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.016828, 0.0177012, 0.0178328, 0.0178665, 0.0178809", \
            "0.0163624, 0.0171484, 0.0173444, 0.0174038, 0.0174224", \
            "0.0161074, 0.0167054, 0.0170768, 0.0172848, 0.0173473", \
            "0.0176841, 0.0178347, 0.0182155, 0.0185669, 0.0186823", \
            "0.0203447, 0.0202284, 0.0205543, 0.0209628, 0.0211329" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00578299;
      rise_capacitance : 0.00576451;
      rise_capacitance_range (0.00555241, 0.0059677);
      fall_capacitance : 0.00580148;
      fall_capacitance_range (0.00569184, 0.00591065);
      internal_power () {
        when : "!B";
        rise_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00434461, -0.00434193, -0.0043445, -0.00435133, -0.00436732" \
          );
        }
      }
      internal_power () {
        when : "B";
        fall_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00475012, 0.00474989, 0.00475116, 0.00475457, 0.00475691" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00522922;
      rise_capacitance : 0.0052714;
      rise_capacitance_range (0.00478668, 0.00572244);
      fall_capacitance : 0.00518704;
      fall_capacitance_range (0.00464971, 0.00573535);
      internal_power () {
        when : "!A";
        rise_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00351286, -0.00351641, -0.00355007, -0.00362512, -0.00367664" \
          );
        }
      }
      internal_power () {
        when : "A";
        fall_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00336441, 0.00336275, 0.00336235, 0.00336139, 0.00335867" \
          );
        }
      }
    }
  }
}
