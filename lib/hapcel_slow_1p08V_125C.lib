/************************************************************************
 Hapcel hapcel_slow_1p08V_125C: hap_c2_1, written by char/char.tcl (ngspice-45, kit models
 mos_ss, 1.08 V, 125 C); do not edit, regenerate:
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
            "0.21696, 0.345539, 0.556477, 1.13612, 1.73824", \
            "0.247103, 0.375285, 0.586258, 1.16582, 1.76873", \
            "0.33479, 0.462213, 0.674198, 1.25399, 1.85695", \
            "0.587077, 0.723608, 0.935768, 1.51605, 2.11901", \
            "0.800172, 0.953256, 1.16591, 1.74648, 2.3485" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0656478, 0.217168, 0.512323, 1.34131, 2.20495", \
            "0.0655339, 0.217162, 0.512778, 1.34151, 2.20255", \
            "0.0662874, 0.217331, 0.512144, 1.34149, 2.20508", \
            "0.0923519, 0.22714, 0.515216, 1.34012, 2.20533", \
            "0.12377, 0.245048, 0.522443, 1.34403, 2.20241" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.228849, 0.335816, 0.493362, 0.91834, 1.35991", \
            "0.258128, 0.364979, 0.522621, 0.947769, 1.38861", \
            "0.336691, 0.443525, 0.601653, 1.02715, 1.46801", \
            "0.543856, 0.66392, 0.826022, 1.25223, 1.69273", \
            "0.699581, 0.837487, 1.00431, 1.43151, 1.87259" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0646363, 0.167644, 0.365542, 0.93077, 1.52241", \
            "0.0644801, 0.167571, 0.365435, 0.930773, 1.52173", \
            "0.0654902, 0.167811, 0.365476, 0.930431, 1.52194", \
            "0.0928601, 0.184445, 0.373707, 0.932669, 1.52226", \
            "0.122509, 0.208001, 0.38645, 0.937934, 1.52657" \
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
            "0.216174, 0.344925, 0.555731, 1.13544, 1.73789", \
            "0.243865, 0.371852, 0.583302, 1.16315, 1.76513", \
            "0.335869, 0.462968, 0.674788, 1.25529, 1.85835", \
            "0.596375, 0.732529, 0.94391, 1.52428, 2.12721", \
            "0.803834, 0.959112, 1.16947, 1.74923, 2.35162" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0656965, 0.21711, 0.513045, 1.33959, 2.20542", \
            "0.0655764, 0.217241, 0.512739, 1.34001, 2.20538", \
            "0.0663714, 0.217142, 0.512387, 1.33996, 2.20374", \
            "0.101203, 0.22866, 0.51604, 1.34115, 2.20512", \
            "0.137022, 0.249458, 0.522898, 1.34521, 2.20703" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.23013, 0.337541, 0.49507, 0.920325, 1.36174", \
            "0.254846, 0.361717, 0.519169, 0.944439, 1.38533", \
            "0.341433, 0.448054, 0.606256, 1.03164, 1.4729", \
            "0.572431, 0.691374, 0.852536, 1.27936, 1.72001", \
            "0.737025, 0.875038, 1.03852, 1.46445, 1.90681" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0648107, 0.167721, 0.365696, 0.930992, 1.52267", \
            "0.0644699, 0.167636, 0.365465, 0.93064, 1.52211", \
            "0.0655487, 0.167911, 0.365412, 0.930441, 1.52199", \
            "0.100639, 0.186371, 0.375074, 0.934222, 1.52295", \
            "0.135543, 0.212675, 0.386935, 0.939949, 1.52899" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00622198, 0.00693691, 0.00710859, 0.00714096, 0.00714853", \
            "0.00594368, 0.0066372, 0.00684726, 0.00688559, 0.00688829", \
            "0.00561763, 0.00618637, 0.00648399, 0.00662895, 0.00665437", \
            "0.0055608, 0.00591776, 0.0062386, 0.00655256, 0.00666137", \
            "0.00627296, 0.00647475, 0.0067451, 0.00707829, 0.00722734" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0141099, 0.0147522, 0.0148567, 0.0148976, 0.0149196", \
            "0.0139189, 0.0145635, 0.0146864, 0.0147242, 0.0147419", \
            "0.0136767, 0.0142627, 0.0144814, 0.0145714, 0.0145969", \
            "0.0136267, 0.0140272, 0.0143376, 0.0145748, 0.0146459", \
            "0.0143093, 0.0145049, 0.0148094, 0.0151121, 0.0152147" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00709491, 0.00781761, 0.00798087, 0.00799411, 0.00799347", \
            "0.00681519, 0.00749779, 0.0077091, 0.00773752, 0.00773234", \
            "0.00641419, 0.00692432, 0.00723172, 0.0073845, 0.00741181", \
            "0.00659125, 0.00689421, 0.00720465, 0.00749771, 0.00759954", \
            "0.00758663, 0.0077194, 0.00798319, 0.00830251, 0.0084383" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0133177, 0.0139801, 0.0140664, 0.0140845, 0.0141005", \
            "0.0130256, 0.013666, 0.0137762, 0.0138016, 0.0138141", \
            "0.0126974, 0.0132358, 0.0134724, 0.0135631, 0.0135892", \
            "0.012921, 0.0132423, 0.0135431, 0.0137994, 0.0138817", \
            "0.0139339, 0.0140309, 0.0143157, 0.0146081, 0.0147207" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.005549;
      rise_capacitance : 0.00553387;
      rise_capacitance_range (0.00534574, 0.00572837);
      fall_capacitance : 0.00556414;
      fall_capacitance_range (0.00545668, 0.00566687);
      internal_power () {
        when : "!B";
        rise_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00336055, -0.00335869, -0.00335867, -0.00336264, -0.00336698" \
          );
        }
      }
      internal_power () {
        when : "B";
        fall_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00371353, 0.00371382, 0.00371489, 0.00371787, 0.00372175" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00501035;
      rise_capacitance : 0.00505115;
      rise_capacitance_range (0.0046213, 0.00547097);
      fall_capacitance : 0.00496955;
      fall_capacitance_range (0.00446599, 0.00547836);
      internal_power () {
        when : "!A";
        rise_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00267572, -0.00267732, -0.00268874, -0.00273273, -0.00276836" \
          );
        }
      }
      internal_power () {
        when : "A";
        fall_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.0026796, 0.00267947, 0.00267866, 0.00267553, 0.00267216" \
          );
        }
      }
    }
  }
}
