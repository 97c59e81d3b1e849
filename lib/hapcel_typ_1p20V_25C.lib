/************************************************************************
 Hapcel hapcel_typ_1p20V_25C: hap_c2_1, written by char/char.tcl (ngspice-45, kit models
 mos_tt, 1.20 V, 25 C); do not edit, regenerate:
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
            "0.134599, 0.216943, 0.351698, 0.721882, 1.10706", \
            "0.162438, 0.244352, 0.379375, 0.74995, 1.13505", \
            "0.236955, 0.319332, 0.45491, 0.826291, 1.2115", \
            "0.411203, 0.504078, 0.639657, 1.0109, 1.39563", \
            "0.551888, 0.659089, 0.796277, 1.16753, 1.55325" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0418189, 0.139829, 0.331288, 0.868063, 1.42657", \
            "0.0417286, 0.13973, 0.331082, 0.86735, 1.42633", \
            "0.0457547, 0.140735, 0.331342, 0.866997, 1.42701", \
            "0.0698144, 0.15205, 0.335049, 0.868211, 1.42749", \
            "0.0908709, 0.168257, 0.341004, 0.87017, 1.42605" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.147406, 0.21376, 0.308869, 0.563056, 0.826822", \
            "0.172995, 0.239079, 0.334331, 0.588637, 0.852114", \
            "0.237816, 0.305835, 0.401825, 0.656453, 0.920155", \
            "0.376326, 0.457066, 0.557152, 0.813051, 1.07677", \
            "0.475437, 0.570165, 0.676051, 0.933042, 1.19702" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0409972, 0.103138, 0.22184, 0.56197, 0.918244", \
            "0.0409825, 0.103179, 0.221768, 0.561923, 0.918341", \
            "0.0453153, 0.105163, 0.222334, 0.562006, 0.918174", \
            "0.0683484, 0.122211, 0.232024, 0.565713, 0.920653", \
            "0.088212, 0.141057, 0.243558, 0.569604, 0.923438" \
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
            "0.134462, 0.216997, 0.351906, 0.722099, 1.10742", \
            "0.162383, 0.244239, 0.379388, 0.749805, 1.13513", \
            "0.245153, 0.327202, 0.46263, 0.833701, 1.21943", \
            "0.426652, 0.51931, 0.65385, 1.02486, 1.41008", \
            "0.566924, 0.675808, 0.811007, 1.18085, 1.56684" \
          );
        }
        rise_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0418987, 0.139721, 0.331221, 0.868135, 1.42494", \
            "0.0418051, 0.139669, 0.33121, 0.867997, 1.42431", \
            "0.0470034, 0.140906, 0.330695, 0.86769, 1.42514", \
            "0.0764009, 0.153314, 0.335224, 0.869256, 1.42578", \
            "0.0990889, 0.172075, 0.341318, 0.87178, 1.43061" \
          );
        }
        cell_fall (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.148223, 0.214793, 0.309957, 0.564266, 0.827836", \
            "0.172957, 0.239045, 0.334296, 0.588647, 0.852305", \
            "0.250556, 0.318322, 0.414211, 0.668857, 0.932474", \
            "0.408254, 0.488423, 0.586748, 0.842506, 1.10693", \
            "0.516533, 0.611847, 0.715035, 0.970294, 1.2341" \
          );
        }
        fall_transition (TIMING_DELAY_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0410898, 0.103193, 0.221903, 0.56216, 0.918515", \
            "0.0410108, 0.103182, 0.221817, 0.561807, 0.918429", \
            "0.0464175, 0.105365, 0.222307, 0.56177, 0.918124", \
            "0.0753848, 0.124535, 0.232452, 0.567003, 0.92198", \
            "0.0967777, 0.145971, 0.244136, 0.570029, 0.92452" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00754969, 0.00849422, 0.00874248, 0.0087955, 0.00880549", \
            "0.00714324, 0.00799086, 0.00831081, 0.00841109, 0.00842468", \
            "0.00673051, 0.00737753, 0.00781712, 0.008111, 0.0081823", \
            "0.00771999, 0.00796757, 0.00833596, 0.00877256, 0.00895338", \
            "0.0100275, 0.0100075, 0.0102955, 0.0107362, 0.0109616" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0178334, 0.0186737, 0.0188309, 0.0188911, 0.0189161", \
            "0.0175447, 0.0183529, 0.018556, 0.0186292, 0.0186539", \
            "0.0172271, 0.0179273, 0.0182906, 0.0184762, 0.0185272", \
            "0.0182219, 0.0185403, 0.0189352, 0.0193067, 0.0194153", \
            "0.0204511, 0.0204828, 0.0208422, 0.0212901, 0.0214813" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.00872438, 0.00968846, 0.00994047, 0.00997878, 0.0099813", \
            "0.00824542, 0.00907354, 0.00941039, 0.00951122, 0.00952037", \
            "0.00781654, 0.00839914, 0.00883991, 0.00914858, 0.00921582", \
            "0.00924132, 0.00941892, 0.00978517, 0.0101867, 0.0103494", \
            "0.0120177, 0.0118717, 0.0121013, 0.0125417, 0.0127604" \
          );
        }
        fall_power (POWER_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
            "0.0167852, 0.0176691, 0.0178183, 0.0178564, 0.0178738", \
            "0.0163233, 0.0171186, 0.0173274, 0.0173929, 0.0174136", \
            "0.016059, 0.0166766, 0.0170546, 0.0172706, 0.017328", \
            "0.0176158, 0.0178007, 0.0181725, 0.0185554, 0.0186664", \
            "0.0203545, 0.0201829, 0.0205567, 0.020941, 0.0211159" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00569301;
      rise_capacitance : 0.00567451;
      rise_capacitance_range (0.00546178, 0.00587953);
      fall_capacitance : 0.00571151;
      fall_capacitance_range (0.00560152, 0.00582032);
      internal_power () {
        when : "!B";
        rise_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00433479, -0.00433203, -0.00433467, -0.00434129, -0.00435753" \
          );
        }
      }
      internal_power () {
        when : "B";
        fall_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00473662, 0.00473782, 0.00473724, 0.00474209, 0.00474524" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00513924;
      rise_capacitance : 0.00518143;
      rise_capacitance_range (0.00468333, 0.00564559);
      fall_capacitance : 0.00509706;
      fall_capacitance_range (0.00454677, 0.0056583);
      internal_power () {
        when : "!A";
        rise_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "-0.00351144, -0.00351517, -0.00354874, -0.00362355, -0.00367582" \
          );
        }
      }
      internal_power () {
        when : "A";
        fall_power (passive_POWER_5x1) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ( \
            "0.00332444, 0.00332519, 0.00332419, 0.00332228, 0.00331878" \
          );
        }
      }
    }
  }
}
