/************************************************************************
 Hapcel hapcel_slow_1p08V_125C: hap_c2_1, written by char/char.tcl (ngspice-45, kit models
 mos_ss, 1.08 V, 125 C); do not edit, regenerate:
 `tclsh char/char.tcl -outdir lib`, then `tclsh char/specify.tcl` for the .v.
 Netlist: hap_c2_1.pex.spice sha256 b847fac7f98b8b4651e8f2cbc3baf544e6fb530ee106ae436081def008eb6734,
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

library (hapcel_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (hapcel_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : hapcel_slow_1p08V_125C;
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
    cell_leakage_power : 644.365;
    leakage_power () {
      value : 479.836;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 569.555;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 518.424;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 816.585;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 562.542;
      when : "!A&B&!Z";
    }
    leakage_power () {
      value : 919.246;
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
            "0.216809, 0.345418, 0.556392, 1.13578, 1.73848", \
            "0.246954, 0.375201, 0.586359, 1.16601, 1.76783", \
            "0.334648, 0.462126, 0.673967, 1.25412, 1.85703", \
            "0.586896, 0.72354, 0.935499, 1.51565, 2.11962", \
            "0.799988, 0.95302, 1.16585, 1.74597, 2.34806" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0655252, 0.216992, 0.512102, 1.34165, 2.20399", \
            "0.0654133, 0.216901, 0.512561, 1.33998, 2.20508", \
            "0.0661741, 0.217199, 0.512492, 1.34089, 2.20294", \
            "0.092224, 0.227055, 0.515123, 1.3414, 2.2031", \
            "0.123653, 0.245024, 0.521632, 1.34381, 2.20619" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.228528, 0.335558, 0.493153, 0.918299, 1.35922", \
            "0.257842, 0.36474, 0.522385, 0.94738, 1.38855", \
            "0.33642, 0.443306, 0.601411, 1.02674, 1.468", \
            "0.543375, 0.663746, 0.825761, 1.252, 1.69233", \
            "0.699068, 0.837228, 1.00405, 1.43092, 1.87196" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0646187, 0.167596, 0.365403, 0.930575, 1.52213", \
            "0.0645675, 0.167488, 0.365276, 0.930386, 1.52188", \
            "0.0653889, 0.167767, 0.365382, 0.930462, 1.52178", \
            "0.0921118, 0.184346, 0.37363, 0.93264, 1.52233", \
            "0.122004, 0.208041, 0.386345, 0.937899, 1.5262" \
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
            "0.216034, 0.344839, 0.555788, 1.13506, 1.73831", \
            "0.243711, 0.371837, 0.58348, 1.16322, 1.76595", \
            "0.335759, 0.462918, 0.67478, 1.25533, 1.85842", \
            "0.596199, 0.732458, 0.94385, 1.52413, 2.1277", \
            "0.803657, 0.959023, 1.16938, 1.74934, 2.35141" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0655729, 0.217067, 0.512766, 1.34172, 2.20175", \
            "0.0654049, 0.216978, 0.51245, 1.34068, 2.20212", \
            "0.0662316, 0.217006, 0.51225, 1.33983, 2.20361", \
            "0.100622, 0.228465, 0.516065, 1.34155, 2.20368", \
            "0.137167, 0.249356, 0.522804, 1.345, 2.20715" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.229989, 0.337441, 0.49505, 0.920119, 1.36142", \
            "0.25474, 0.361673, 0.519344, 0.944369, 1.38584", \
            "0.341288, 0.447916, 0.606159, 1.03163, 1.4729", \
            "0.572241, 0.69116, 0.852339, 1.27939, 1.71988", \
            "0.736698, 0.874805, 1.03821, 1.46453, 1.90649" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.064702, 0.167621, 0.365511, 0.930845, 1.5221", \
            "0.0643907, 0.167496, 0.36542, 0.930487, 1.52237", \
            "0.065439, 0.167825, 0.365304, 0.930347, 1.52189", \
            "0.101423, 0.186322, 0.375027, 0.93417, 1.52243", \
            "0.135465, 0.212591, 0.386852, 0.939688, 1.52905" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00620431, 0.0069201, 0.00709385, 0.00712596, 0.00713498", \
            "0.00592614, 0.00662114, 0.00683037, 0.00687128, 0.00687367", \
            "0.00560057, 0.00617, 0.00646776, 0.0066135, 0.00663956", \
            "0.0055446, 0.00590341, 0.00622172, 0.00653688, 0.00665053", \
            "0.00625798, 0.0064623, 0.0067283, 0.00706123, 0.00721167" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.014097, 0.0147377, 0.014841, 0.014884, 0.0149041", \
            "0.0139026, 0.0145474, 0.014671, 0.0147097, 0.0147275", \
            "0.0136611, 0.0142481, 0.0144674, 0.0145579, 0.0145833", \
            "0.0136096, 0.0140106, 0.0143253, 0.0145629, 0.0146342", \
            "0.0142975, 0.0144938, 0.0147989, 0.0150972, 0.0152039" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00706969, 0.00779817, 0.00797098, 0.00799286, 0.00799559", \
            "0.00679089, 0.00747781, 0.00769741, 0.00773466, 0.00773348", \
            "0.00639377, 0.00690791, 0.00721909, 0.00737982, 0.00740922", \
            "0.00657483, 0.0068819, 0.00719067, 0.00748626, 0.00759275", \
            "0.00757561, 0.0077075, 0.00797434, 0.00829358, 0.00843258" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0132863, 0.0139545, 0.0140543, 0.0140802, 0.0140952", \
            "0.0129917, 0.0136391, 0.0137652, 0.0137937, 0.0138076", \
            "0.0126659, 0.0132153, 0.0134547, 0.0135526, 0.0135814", \
            "0.0128912, 0.0132161, 0.0135244, 0.0137829, 0.0138702", \
            "0.0138856, 0.0140091, 0.0142886, 0.0145958, 0.0147053" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00545896;
      rise_capacitance : 0.00544382;
      rise_capacitance_range (0.00525454, 0.00564021);
      fall_capacitance : 0.0054741;
      fall_capacitance_range (0.00536661, 0.00557649);
      internal_power () {
        when : "!B";
        rise_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00335256, -0.00335075, -0.0033506, -0.00335467, -0.00335894" \
          );
        }
      }
      internal_power () {
        when : "B";
        fall_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00370352, 0.00370353, 0.0037044, 0.00370778, 0.00371159" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0049204;
      rise_capacitance : 0.00496121;
      rise_capacitance_range (0.0045181, 0.00539412);
      fall_capacitance : 0.0048796;
      fall_capacitance_range (0.00436298, 0.00540139);
      internal_power () {
        when : "!A";
        rise_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00267454, -0.00267631, -0.00268766, -0.00273175, -0.00276743" \
          );
        }
      }
      internal_power () {
        when : "A";
        fall_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00264791, 0.00264759, 0.00264789, 0.00264404, 0.00264143" \
          );
        }
      }
    }
  }
}
