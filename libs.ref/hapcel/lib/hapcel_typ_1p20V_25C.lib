/************************************************************************
 Hapcel hapcel_typ_1p20V_25C: hap_c2_1.
 Written by char/char.tcl (ngspice-45, kit models mos_tt, 1.20 V,
 25 C); do not edit, regenerate: `make lib`.
 Netlists: each cell's Magic extraction, named with its sha256 in the cell.

 Functions.  A cell whose output holds state is a statetable (inputs -> IQ,
 IQ held where the function holds) with the output's state_function IQ, the
 form the kit uses for its clock-gate latches: the function is on record,
 and with no `function` Yosys reads it as a black box and never maps logic
 onto it.  Other cells carry `function`.

 Arcs, from the catalogue's function: every input edge that moves the output,
 under each state of the other inputs that lets it.  As in the kit, a pin
 whose arcs need more than one such state gets a timing() and an
 internal_power() group per state (`when`, `sdf_cond`), holding the edges
 that state lets through, and a default group with no `when`: its delays and
 transitions are the worst over the states, its internal power their mean.
 A pin with one state has the default group alone.  Input pins carry the
 internal power of the edges that leave the output alone, the same way.

 Method.  Linear input ramps, slew = the 20-80% time (index_1, ns);
 load = a capacitor on the output (index_2, pF); the kit's own index values
 (a drive-n cell's loads n times the kit's drive-1 loads, as the kit's
 inv_2 and inv_4 have).  Delays at 50%, transitions 20-80% of VDD,
 slew_derate 1.  Internal power (pJ per edge): supply energy of the edge
 less leakage, less VDD times the charge the load took from VDD (that share
 is switching power); passive (input-pin) power at the first load index.
 Pin capacitance: charge the input source delivered per edge / VDD, mean
 over every slew, load and state of the edge; the range is min..max of
 those.  Leakage: power from the supply and from every input held high
 (as the kit counts it) in each state the cell can hold, each held 200 us
 (stack nodes creep for tens of us through leakage); cell_leakage_power is
 the plain mean.  max_capacitance: the largest load at which the output
 transition stays within max_transition at every slew, at most the
 drive's share of spec.tcl's limit.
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
  power_lut_template (POWER_7x7ds1) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (TIMING_DELAY_7x7ds1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  power_lut_template (passive_POWER_7x1) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
  }
  /* hap_c2_1: symmetric 2-input Muller C-element.  Netlist: hap_c2_1.pex.spice sha256 cfb661ab3031158b1ee8da028f8af4a7fe6641cb76c07cbaccf2d1ec14cb03b4,
 extracted; kit MOS cards given pre_layout=1 (spec.tcl extracted, reports/prelayout.md). */
  cell (hap_c2_1) {
    area : 14.5152;
    cell_footprint : "c2";
    cell_leakage_power : 163.463;
    leakage_power () {
      value : 153.74;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 168.986;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 138.672;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 193.792;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 172.319;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 153.271;
      when : "!A&B&!Z";
    }
    statetable ("A B", "IQ") {
      table : "L L : - : L ,\
               L H : - : N ,\
               H L : - : N ,\
               H H : - : H ";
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
        sdf_cond : "B == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14762, 0.213914, 0.250736, 0.308997, 0.404793, 0.563287, 0.826943", \
            "0.173184, 0.239226, 0.276116, 0.334475, 0.430231, 0.588707, 0.852259", \
            "0.197091, 0.263056, 0.300077, 0.358496, 0.454297, 0.612891, 0.876425", \
            "0.23803, 0.306045, 0.34333, 0.401995, 0.49801, 0.656655, 0.920267", \
            "0.297403, 0.369777, 0.408109, 0.46752, 0.563962, 0.72263, 0.986316", \
            "0.376609, 0.457225, 0.497018, 0.55726, 0.654177, 0.813076, 1.07685", \
            "0.475433, 0.570105, 0.613184, 0.676227, 0.774195, 0.933235, 1.19747" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0410825, 0.103229, 0.147371, 0.221907, 0.348776, 0.561857, 0.918175", \
            "0.0411056, 0.103228, 0.147345, 0.221855, 0.348754, 0.562046, 0.918222", \
            "0.041272, 0.103298, 0.147371, 0.221858, 0.348774, 0.56204, 0.918373", \
            "0.0453339, 0.105216, 0.148504, 0.222389, 0.348869, 0.562052, 0.918253", \
            "0.0537706, 0.111258, 0.153422, 0.226002, 0.350935, 0.562991, 0.918588", \
            "0.0682651, 0.122236, 0.162093, 0.232068, 0.355106, 0.5656, 0.920562", \
            "0.0882038, 0.141129, 0.177776, 0.243511, 0.362216, 0.569663, 0.923422" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "B == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134647, 0.217, 0.268298, 0.351963, 0.491017, 0.722088, 1.1072", \
            "0.162543, 0.244398, 0.295859, 0.379412, 0.518481, 0.749982, 1.13499", \
            "0.189568, 0.271096, 0.322522, 0.406502, 0.545747, 0.777077, 1.16199", \
            "0.237005, 0.319392, 0.370983, 0.454978, 0.594674, 0.826343, 1.21147", \
            "0.309338, 0.394777, 0.446351, 0.530234, 0.669688, 0.901634, 1.2868", \
            "0.411742, 0.504236, 0.556002, 0.639849, 0.779215, 1.01088, 1.39548", \
            "0.552215, 0.659183, 0.71266, 0.796645, 0.935718, 1.16765, 1.55329" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0419316, 0.139919, 0.211644, 0.331302, 0.532402, 0.867649, 1.4263", \
            "0.041908, 0.139723, 0.211459, 0.331304, 0.532445, 0.867645, 1.42703", \
            "0.0422146, 0.139974, 0.211642, 0.331192, 0.532461, 0.868007, 1.42675", \
            "0.0459368, 0.140789, 0.211833, 0.331429, 0.531719, 0.866621, 1.42722", \
            "0.0546689, 0.144216, 0.213812, 0.331874, 0.532844, 0.867179, 1.42737", \
            "0.0696533, 0.151993, 0.218801, 0.334909, 0.533457, 0.867444, 1.4274", \
            "0.0909367, 0.168335, 0.22972, 0.341318, 0.537734, 0.870935, 1.42748" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134647, 0.217, 0.268298, 0.351963, 0.491017, 0.722088, 1.1072", \
            "0.162543, 0.244398, 0.295859, 0.379412, 0.518481, 0.749982, 1.13499", \
            "0.189568, 0.271096, 0.322522, 0.406502, 0.545747, 0.777077, 1.16199", \
            "0.237005, 0.319392, 0.370983, 0.454978, 0.594674, 0.826343, 1.21147", \
            "0.309338, 0.394777, 0.446351, 0.530234, 0.669688, 0.901634, 1.2868", \
            "0.411742, 0.504236, 0.556002, 0.639849, 0.779215, 1.01088, 1.39548", \
            "0.552215, 0.659183, 0.71266, 0.796645, 0.935718, 1.16765, 1.55329" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0419316, 0.139919, 0.211644, 0.331302, 0.532402, 0.867649, 1.4263", \
            "0.041908, 0.139723, 0.211459, 0.331304, 0.532445, 0.867645, 1.42703", \
            "0.0422146, 0.139974, 0.211642, 0.331192, 0.532461, 0.868007, 1.42675", \
            "0.0459368, 0.140789, 0.211833, 0.331429, 0.531719, 0.866621, 1.42722", \
            "0.0546689, 0.144216, 0.213812, 0.331874, 0.532844, 0.867179, 1.42737", \
            "0.0696533, 0.151993, 0.218801, 0.334909, 0.533457, 0.867444, 1.4274", \
            "0.0909367, 0.168335, 0.22972, 0.341318, 0.537734, 0.870935, 1.42748" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.14762, 0.213914, 0.250736, 0.308997, 0.404793, 0.563287, 0.826943", \
            "0.173184, 0.239226, 0.276116, 0.334475, 0.430231, 0.588707, 0.852259", \
            "0.197091, 0.263056, 0.300077, 0.358496, 0.454297, 0.612891, 0.876425", \
            "0.23803, 0.306045, 0.34333, 0.401995, 0.49801, 0.656655, 0.920267", \
            "0.297403, 0.369777, 0.408109, 0.46752, 0.563962, 0.72263, 0.986316", \
            "0.376609, 0.457225, 0.497018, 0.55726, 0.654177, 0.813076, 1.07685", \
            "0.475433, 0.570105, 0.613184, 0.676227, 0.774195, 0.933235, 1.19747" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0410825, 0.103229, 0.147371, 0.221907, 0.348776, 0.561857, 0.918175", \
            "0.0411056, 0.103228, 0.147345, 0.221855, 0.348754, 0.562046, 0.918222", \
            "0.041272, 0.103298, 0.147371, 0.221858, 0.348774, 0.56204, 0.918373", \
            "0.0453339, 0.105216, 0.148504, 0.222389, 0.348869, 0.562052, 0.918253", \
            "0.0537706, 0.111258, 0.153422, 0.226002, 0.350935, 0.562991, 0.918588", \
            "0.0682651, 0.122236, 0.162093, 0.232068, 0.355106, 0.5656, 0.920562", \
            "0.0882038, 0.141129, 0.177776, 0.243511, 0.362216, 0.569663, 0.923422" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b1";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134554, 0.217005, 0.26842, 0.351987, 0.491019, 0.722179, 1.10723", \
            "0.162453, 0.244252, 0.295739, 0.379373, 0.518721, 0.749773, 1.13496", \
            "0.192115, 0.273387, 0.324938, 0.408905, 0.548384, 0.77987, 1.16472", \
            "0.245222, 0.327214, 0.378615, 0.462577, 0.602061, 0.833719, 1.21941", \
            "0.322058, 0.406833, 0.458238, 0.542217, 0.681705, 0.913396, 1.29864", \
            "0.426782, 0.519353, 0.570451, 0.653872, 0.793209, 1.02505, 1.40963", \
            "0.566972, 0.675895, 0.728162, 0.811106, 0.949807, 1.18101, 1.56627" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0418559, 0.140015, 0.211548, 0.330877, 0.532589, 0.868124, 1.42609", \
            "0.0419013, 0.139814, 0.211542, 0.331352, 0.53225, 0.868083, 1.42556", \
            "0.0420493, 0.140008, 0.211394, 0.331341, 0.532084, 0.867101, 1.42727", \
            "0.0470921, 0.140838, 0.211989, 0.331264, 0.53241, 0.867749, 1.42525", \
            "0.0584276, 0.144784, 0.214391, 0.332867, 0.532612, 0.866715, 1.42737", \
            "0.076384, 0.153514, 0.219432, 0.335301, 0.534315, 0.868711, 1.42806", \
            "0.0987229, 0.172213, 0.231392, 0.341502, 0.537383, 0.871751, 1.43063" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "A == 1'b0";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.148302, 0.21484, 0.251694, 0.309969, 0.405707, 0.564209, 0.827825", \
            "0.17312, 0.239138, 0.276021, 0.334279, 0.430112, 0.588592, 0.852143", \
            "0.200796, 0.266733, 0.303747, 0.362186, 0.458029, 0.616616, 0.880168", \
            "0.250648, 0.318373, 0.355632, 0.414247, 0.51029, 0.668884, 0.932549", \
            "0.31995, 0.39141, 0.429484, 0.488899, 0.585703, 0.744384, 1.00756", \
            "0.40855, 0.488567, 0.527478, 0.586935, 0.683443, 0.842515, 1.10699", \
            "0.516816, 0.61204, 0.65416, 0.715079, 0.811615, 0.970395, 1.23439" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0411417, 0.103233, 0.147435, 0.221938, 0.348894, 0.562213, 0.91857", \
            "0.0410724, 0.103238, 0.147364, 0.22186, 0.348766, 0.56204, 0.918132", \
            "0.0412924, 0.103351, 0.147402, 0.221857, 0.348691, 0.562053, 0.918249", \
            "0.0464852, 0.105473, 0.148583, 0.222368, 0.348891, 0.561816, 0.918158", \
            "0.0583052, 0.112203, 0.154216, 0.226796, 0.351872, 0.563479, 0.91848", \
            "0.0754924, 0.124557, 0.163048, 0.232492, 0.355651, 0.56694, 0.922013", \
            "0.0973858, 0.145842, 0.180298, 0.244063, 0.362082, 0.570109, 0.924247" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134554, 0.217005, 0.26842, 0.351987, 0.491019, 0.722179, 1.10723", \
            "0.162453, 0.244252, 0.295739, 0.379373, 0.518721, 0.749773, 1.13496", \
            "0.192115, 0.273387, 0.324938, 0.408905, 0.548384, 0.77987, 1.16472", \
            "0.245222, 0.327214, 0.378615, 0.462577, 0.602061, 0.833719, 1.21941", \
            "0.322058, 0.406833, 0.458238, 0.542217, 0.681705, 0.913396, 1.29864", \
            "0.426782, 0.519353, 0.570451, 0.653872, 0.793209, 1.02505, 1.40963", \
            "0.566972, 0.675895, 0.728162, 0.811106, 0.949807, 1.18101, 1.56627" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0418559, 0.140015, 0.211548, 0.330877, 0.532589, 0.868124, 1.42609", \
            "0.0419013, 0.139814, 0.211542, 0.331352, 0.53225, 0.868083, 1.42556", \
            "0.0420493, 0.140008, 0.211394, 0.331341, 0.532084, 0.867101, 1.42727", \
            "0.0470921, 0.140838, 0.211989, 0.331264, 0.53241, 0.867749, 1.42525", \
            "0.0584276, 0.144784, 0.214391, 0.332867, 0.532612, 0.866715, 1.42737", \
            "0.076384, 0.153514, 0.219432, 0.335301, 0.534315, 0.868711, 1.42806", \
            "0.0987229, 0.172213, 0.231392, 0.341502, 0.537383, 0.871751, 1.43063" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.148302, 0.21484, 0.251694, 0.309969, 0.405707, 0.564209, 0.827825", \
            "0.17312, 0.239138, 0.276021, 0.334279, 0.430112, 0.588592, 0.852143", \
            "0.200796, 0.266733, 0.303747, 0.362186, 0.458029, 0.616616, 0.880168", \
            "0.250648, 0.318373, 0.355632, 0.414247, 0.51029, 0.668884, 0.932549", \
            "0.31995, 0.39141, 0.429484, 0.488899, 0.585703, 0.744384, 1.00756", \
            "0.40855, 0.488567, 0.527478, 0.586935, 0.683443, 0.842515, 1.10699", \
            "0.516816, 0.61204, 0.65416, 0.715079, 0.811615, 0.970395, 1.23439" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0411417, 0.103233, 0.147435, 0.221938, 0.348894, 0.562213, 0.91857", \
            "0.0410724, 0.103238, 0.147364, 0.22186, 0.348766, 0.56204, 0.918132", \
            "0.0412924, 0.103351, 0.147402, 0.221857, 0.348691, 0.562053, 0.918249", \
            "0.0464852, 0.105473, 0.148583, 0.222368, 0.348891, 0.561816, 0.918158", \
            "0.0583052, 0.112203, 0.154216, 0.226796, 0.351872, 0.563479, 0.91848", \
            "0.0754924, 0.124557, 0.163048, 0.232492, 0.355651, 0.56694, 0.922013", \
            "0.0973858, 0.145842, 0.180298, 0.244063, 0.362082, 0.570109, 0.924247" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "!B";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178559, 0.0186999, 0.018801, 0.0188548, 0.0188874, 0.0189123, 0.0189368", \
            "0.0175674, 0.0183753, 0.0185009, 0.0185773, 0.018621, 0.0186498, 0.018674", \
            "0.0174298, 0.0181822, 0.0183413, 0.0184504, 0.0185174, 0.0185576, 0.0185877", \
            "0.017248, 0.0179506, 0.0181481, 0.0183069, 0.0184215, 0.0184956, 0.0185456", \
            "0.0173738, 0.0179261, 0.0181309, 0.0183259, 0.0184866, 0.0186027, 0.0186778", \
            "0.01824, 0.0185592, 0.0187428, 0.0189525, 0.0191543, 0.0193114, 0.0194259", \
            "0.0204854, 0.0204974, 0.0206664, 0.020856, 0.0210805, 0.0213041, 0.0214931" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        when : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00757632, 0.00851562, 0.00867548, 0.00876254, 0.00879999, 0.00881351, 0.00882354", \
            "0.00716514, 0.00801144, 0.00820035, 0.00833052, 0.0084, 0.00842985, 0.00844256", \
            "0.00696848, 0.00770833, 0.00791602, 0.00808712, 0.00820172, 0.00826456, 0.0082958", \
            "0.00674977, 0.00739754, 0.00762109, 0.00783514, 0.00801004, 0.00812994, 0.0082015", \
            "0.00686537, 0.00734097, 0.00754681, 0.0077711, 0.00798451, 0.00816295, 0.0082931", \
            "0.00773665, 0.00799045, 0.00815387, 0.00836267, 0.00857848, 0.0087941, 0.00896773", \
            "0.0100431, 0.0100263, 0.0101435, 0.0103106, 0.0105251, 0.0107542, 0.0109798" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00757632, 0.00851562, 0.00867548, 0.00876254, 0.00879999, 0.00881351, 0.00882354", \
            "0.00716514, 0.00801144, 0.00820035, 0.00833052, 0.0084, 0.00842985, 0.00844256", \
            "0.00696848, 0.00770833, 0.00791602, 0.00808712, 0.00820172, 0.00826456, 0.0082958", \
            "0.00674977, 0.00739754, 0.00762109, 0.00783514, 0.00801004, 0.00812994, 0.0082015", \
            "0.00686537, 0.00734097, 0.00754681, 0.0077711, 0.00798451, 0.00816295, 0.0082931", \
            "0.00773665, 0.00799045, 0.00815387, 0.00836267, 0.00857848, 0.0087941, 0.00896773", \
            "0.0100431, 0.0100263, 0.0101435, 0.0103106, 0.0105251, 0.0107542, 0.0109798" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0178559, 0.0186999, 0.018801, 0.0188548, 0.0188874, 0.0189123, 0.0189368", \
            "0.0175674, 0.0183753, 0.0185009, 0.0185773, 0.018621, 0.0186498, 0.018674", \
            "0.0174298, 0.0181822, 0.0183413, 0.0184504, 0.0185174, 0.0185576, 0.0185877", \
            "0.017248, 0.0179506, 0.0181481, 0.0183069, 0.0184215, 0.0184956, 0.0185456", \
            "0.0173738, 0.0179261, 0.0181309, 0.0183259, 0.0184866, 0.0186027, 0.0186778", \
            "0.01824, 0.0185592, 0.0187428, 0.0189525, 0.0191543, 0.0193114, 0.0194259", \
            "0.0204854, 0.0204974, 0.0206664, 0.020856, 0.0210805, 0.0213041, 0.0214931" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00875455, 0.00971357, 0.00987544, 0.00995361, 0.00997691, 0.00997923, 0.00997797", \
            "0.0082787, 0.00909867, 0.00928972, 0.00942677, 0.00949638, 0.00951551, 0.00951809", \
            "0.00802449, 0.00871773, 0.00892558, 0.00909981, 0.00922297, 0.00928457, 0.00931199", \
            "0.00784309, 0.00842377, 0.00862729, 0.00884427, 0.00902237, 0.00915153, 0.00922107", \
            "0.00812537, 0.00853625, 0.00872214, 0.00892831, 0.00914614, 0.00930841, 0.0094328", \
            "0.00926104, 0.00942233, 0.00962142, 0.00979099, 0.00998078, 0.0102006, 0.0103514", \
            "0.0120063, 0.0118917, 0.011974, 0.0121585, 0.012345, 0.0125639, 0.0127716" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        when : "!A";
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168301, 0.0176996, 0.0177999, 0.0178333, 0.0178543, 0.017868, 0.0178825", \
            "0.0163656, 0.0171506, 0.0172738, 0.0173452, 0.0173831, 0.0174044, 0.0174218", \
            "0.0161881, 0.0168923, 0.0170559, 0.0171724, 0.0172391, 0.0172804, 0.0173105", \
            "0.0160794, 0.0167115, 0.0169056, 0.017077, 0.0172025, 0.0172872, 0.0173454", \
            "0.01645, 0.0168939, 0.0170829, 0.0172975, 0.017451, 0.0175765, 0.017668", \
            "0.017678, 0.0178225, 0.018011, 0.01821, 0.018437, 0.0185666, 0.0187012", \
            "0.020381, 0.0202172, 0.0203418, 0.0205311, 0.0207899, 0.0209444, 0.0211582" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00875455, 0.00971357, 0.00987544, 0.00995361, 0.00997691, 0.00997923, 0.00997797", \
            "0.0082787, 0.00909867, 0.00928972, 0.00942677, 0.00949638, 0.00951551, 0.00951809", \
            "0.00802449, 0.00871773, 0.00892558, 0.00909981, 0.00922297, 0.00928457, 0.00931199", \
            "0.00784309, 0.00842377, 0.00862729, 0.00884427, 0.00902237, 0.00915153, 0.00922107", \
            "0.00812537, 0.00853625, 0.00872214, 0.00892831, 0.00914614, 0.00930841, 0.0094328", \
            "0.00926104, 0.00942233, 0.00962142, 0.00979099, 0.00998078, 0.0102006, 0.0103514", \
            "0.0120063, 0.0118917, 0.011974, 0.0121585, 0.012345, 0.0125639, 0.0127716" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0168301, 0.0176996, 0.0177999, 0.0178333, 0.0178543, 0.017868, 0.0178825", \
            "0.0163656, 0.0171506, 0.0172738, 0.0173452, 0.0173831, 0.0174044, 0.0174218", \
            "0.0161881, 0.0168923, 0.0170559, 0.0171724, 0.0172391, 0.0172804, 0.0173105", \
            "0.0160794, 0.0167115, 0.0169056, 0.017077, 0.0172025, 0.0172872, 0.0173454", \
            "0.01645, 0.0168939, 0.0170829, 0.0172975, 0.017451, 0.0175765, 0.017668", \
            "0.017678, 0.0178225, 0.018011, 0.01821, 0.018437, 0.0185666, 0.0187012", \
            "0.020381, 0.0202172, 0.0203418, 0.0205311, 0.0207899, 0.0209444, 0.0211582" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.0057734;
      rise_capacitance : 0.00574329;
      rise_capacitance_range (0.00556265, 0.00596984);
      fall_capacitance : 0.00580351;
      fall_capacitance_range (0.00569241, 0.00591211);
      internal_power () {
        when : "!B";
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00437462, -0.00437462, -0.00437462, -0.00437462, -0.00437461, -0.00437461, -0.00437471" \
          );
        }
      }
      internal_power () {
        when : "B";
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00475254, 0.00475153, 0.00475202, 0.0047517, 0.00475372, 0.00475567, 0.0047597" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00437462, -0.00437462, -0.00437462, -0.00437462, -0.00437461, -0.00437461, -0.00437471" \
          );
        }
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00475254, 0.00475153, 0.00475202, 0.0047517, 0.00475372, 0.00475567, 0.0047597" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00520965;
      rise_capacitance : 0.00523104;
      rise_capacitance_range (0.00476259, 0.00572259);
      fall_capacitance : 0.00518826;
      fall_capacitance_range (0.00464968, 0.00573553);
      internal_power () {
        when : "!A";
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00375752, -0.00375757, -0.00375766, -0.00375782, -0.00375818, -0.00375895, -0.00376053" \
          );
        }
      }
      internal_power () {
        when : "A";
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00336368, 0.00336245, 0.00336319, 0.00336276, 0.00336267, 0.00336056, 0.00335911" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00375752, -0.00375757, -0.00375766, -0.00375782, -0.00375818, -0.00375895, -0.00376053" \
          );
        }
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00336368, 0.00336245, 0.00336319, 0.00336276, 0.00336267, 0.00336056, 0.00335911" \
          );
        }
      }
    }
  }
}
