/************************************************************************
 Hapcel hapcel_fast_1p32V_m40C: hap_c2_1.
 Written by char/char.tcl (ngspice-45, kit models mos_ff, 1.32 V,
 -40 C); do not edit, regenerate: `make lib`.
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

library (hapcel_fast_1p32V_m40C) {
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (hapcel_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
  }
  default_operating_conditions : hapcel_fast_1p32V_m40C;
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
    cell_leakage_power : 404.591;
    leakage_power () {
      value : 389.622;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 441.706;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 434.829;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 421.591;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 369.57;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 370.228;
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
            "0.0961287, 0.140392, 0.164991, 0.20384, 0.267743, 0.373514, 0.549411", \
            "0.117655, 0.161647, 0.186358, 0.225314, 0.289217, 0.395058, 0.570927", \
            "0.1358, 0.180645, 0.205493, 0.244606, 0.308638, 0.414444, 0.590419", \
            "0.162865, 0.209928, 0.235303, 0.274809, 0.339037, 0.444891, 0.620838", \
            "0.200444, 0.25124, 0.277389, 0.31734, 0.38189, 0.48806, 0.663965", \
            "0.248467, 0.305872, 0.333644, 0.374847, 0.440053, 0.546668, 0.723043", \
            "0.303992, 0.371843, 0.403218, 0.447539, 0.515191, 0.623807, 0.80222" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273164, 0.069693, 0.0999479, 0.151035, 0.23795, 0.384083, 0.628284", \
            "0.0273945, 0.0697564, 0.0999792, 0.151041, 0.237895, 0.384131, 0.628437", \
            "0.0293885, 0.0705177, 0.100412, 0.151254, 0.238055, 0.38413, 0.628221", \
            "0.033431, 0.0735932, 0.102872, 0.152826, 0.238949, 0.384394, 0.628244", \
            "0.0403721, 0.0787459, 0.106862, 0.155794, 0.240931, 0.385756, 0.629332", \
            "0.0497844, 0.0874309, 0.113977, 0.16097, 0.24401, 0.387749, 0.630533", \
            "0.0612474, 0.10114, 0.126511, 0.170921, 0.251533, 0.392842, 0.634576" \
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
            "0.0923415, 0.14617, 0.179005, 0.232193, 0.320435, 0.467174, 0.711629", \
            "0.116238, 0.169509, 0.202403, 0.255708, 0.344178, 0.491032, 0.735289", \
            "0.137262, 0.190962, 0.223952, 0.277397, 0.36599, 0.512981, 0.757425", \
            "0.170501, 0.225628, 0.258697, 0.312172, 0.400887, 0.54772, 0.792355", \
            "0.219161, 0.277548, 0.310732, 0.364298, 0.452829, 0.599844, 0.844527", \
            "0.287544, 0.352605, 0.386562, 0.440313, 0.529202, 0.6766, 0.921509", \
            "0.38228, 0.458617, 0.495321, 0.550775, 0.640881, 0.789863, 1.03616" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287468, 0.0908007, 0.136394, 0.212673, 0.341661, 0.556641, 0.9135", \
            "0.028828, 0.0909692, 0.136342, 0.213022, 0.341572, 0.555765, 0.913783", \
            "0.0305305, 0.09124, 0.136662, 0.212798, 0.34138, 0.555685, 0.913646", \
            "0.0347328, 0.0929844, 0.137862, 0.213517, 0.341811, 0.556735, 0.915006", \
            "0.0420185, 0.097043, 0.140071, 0.214768, 0.342274, 0.556595, 0.913376", \
            "0.0520139, 0.104524, 0.14525, 0.217736, 0.344109, 0.55756, 0.91422", \
            "0.0643804, 0.118108, 0.155823, 0.225074, 0.348614, 0.561102, 0.918091" \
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
            "0.0923415, 0.14617, 0.179005, 0.232193, 0.320435, 0.467174, 0.711629", \
            "0.116238, 0.169509, 0.202403, 0.255708, 0.344178, 0.491032, 0.735289", \
            "0.137262, 0.190962, 0.223952, 0.277397, 0.36599, 0.512981, 0.757425", \
            "0.170501, 0.225628, 0.258697, 0.312172, 0.400887, 0.54772, 0.792355", \
            "0.219161, 0.277548, 0.310732, 0.364298, 0.452829, 0.599844, 0.844527", \
            "0.287544, 0.352605, 0.386562, 0.440313, 0.529202, 0.6766, 0.921509", \
            "0.38228, 0.458617, 0.495321, 0.550775, 0.640881, 0.789863, 1.03616" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287468, 0.0908007, 0.136394, 0.212673, 0.341661, 0.556641, 0.9135", \
            "0.028828, 0.0909692, 0.136342, 0.213022, 0.341572, 0.555765, 0.913783", \
            "0.0305305, 0.09124, 0.136662, 0.212798, 0.34138, 0.555685, 0.913646", \
            "0.0347328, 0.0929844, 0.137862, 0.213517, 0.341811, 0.556735, 0.915006", \
            "0.0420185, 0.097043, 0.140071, 0.214768, 0.342274, 0.556595, 0.913376", \
            "0.0520139, 0.104524, 0.14525, 0.217736, 0.344109, 0.55756, 0.91422", \
            "0.0643804, 0.118108, 0.155823, 0.225074, 0.348614, 0.561102, 0.918091" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0961287, 0.140392, 0.164991, 0.20384, 0.267743, 0.373514, 0.549411", \
            "0.117655, 0.161647, 0.186358, 0.225314, 0.289217, 0.395058, 0.570927", \
            "0.1358, 0.180645, 0.205493, 0.244606, 0.308638, 0.414444, 0.590419", \
            "0.162865, 0.209928, 0.235303, 0.274809, 0.339037, 0.444891, 0.620838", \
            "0.200444, 0.25124, 0.277389, 0.31734, 0.38189, 0.48806, 0.663965", \
            "0.248467, 0.305872, 0.333644, 0.374847, 0.440053, 0.546668, 0.723043", \
            "0.303992, 0.371843, 0.403218, 0.447539, 0.515191, 0.623807, 0.80222" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273164, 0.069693, 0.0999479, 0.151035, 0.23795, 0.384083, 0.628284", \
            "0.0273945, 0.0697564, 0.0999792, 0.151041, 0.237895, 0.384131, 0.628437", \
            "0.0293885, 0.0705177, 0.100412, 0.151254, 0.238055, 0.38413, 0.628221", \
            "0.033431, 0.0735932, 0.102872, 0.152826, 0.238949, 0.384394, 0.628244", \
            "0.0403721, 0.0787459, 0.106862, 0.155794, 0.240931, 0.385756, 0.629332", \
            "0.0497844, 0.0874309, 0.113977, 0.16097, 0.24401, 0.387749, 0.630533", \
            "0.0612474, 0.10114, 0.126511, 0.170921, 0.251533, 0.392842, 0.634576" \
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
            "0.0927443, 0.146672, 0.179511, 0.232686, 0.320852, 0.467773, 0.711889", \
            "0.119354, 0.172553, 0.205411, 0.258754, 0.347292, 0.49413, 0.738393", \
            "0.145079, 0.198461, 0.231328, 0.284728, 0.373414, 0.520229, 0.764836", \
            "0.183846, 0.238434, 0.271426, 0.324921, 0.413547, 0.560463, 0.805054", \
            "0.238213, 0.296119, 0.328907, 0.382143, 0.470924, 0.617931, 0.862282", \
            "0.313586, 0.378708, 0.412006, 0.465111, 0.55358, 0.700674, 0.945886", \
            "0.419771, 0.497017, 0.533172, 0.58757, 0.676736, 0.824788, 1.07091" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287605, 0.0909574, 0.136467, 0.213036, 0.341868, 0.556005, 0.914895", \
            "0.0287944, 0.0908817, 0.136586, 0.213017, 0.341472, 0.5556, 0.913481", \
            "0.0309529, 0.0913291, 0.136713, 0.213084, 0.341609, 0.556674, 0.913019", \
            "0.0364907, 0.0935047, 0.137941, 0.213381, 0.341513, 0.556828, 0.914426", \
            "0.0453027, 0.0975097, 0.140474, 0.215175, 0.34328, 0.557172, 0.915573", \
            "0.0561081, 0.105969, 0.14583, 0.217579, 0.344496, 0.558647, 0.916573", \
            "0.0691902, 0.120741, 0.157264, 0.224962, 0.348111, 0.560637, 0.916465" \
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
            "0.096426, 0.140827, 0.165415, 0.204328, 0.268123, 0.373961, 0.549855", \
            "0.121055, 0.164946, 0.189633, 0.228642, 0.292537, 0.398345, 0.574086", \
            "0.144897, 0.189449, 0.214275, 0.253288, 0.317272, 0.423188, 0.598983", \
            "0.17914, 0.225604, 0.250937, 0.290588, 0.354758, 0.460553, 0.636268", \
            "0.224772, 0.274822, 0.300487, 0.340121, 0.404552, 0.510916, 0.687082", \
            "0.283074, 0.340124, 0.367087, 0.407341, 0.471923, 0.578063, 0.754599", \
            "0.355958, 0.424035, 0.454689, 0.497648, 0.563881, 0.671246, 0.848877" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273399, 0.0697217, 0.0999804, 0.151109, 0.237966, 0.384129, 0.628328", \
            "0.0274034, 0.0697697, 0.0999689, 0.151057, 0.237939, 0.384121, 0.62846", \
            "0.0299123, 0.0704914, 0.100377, 0.151174, 0.238006, 0.38419, 0.628421", \
            "0.0353043, 0.0740499, 0.103322, 0.153305, 0.239217, 0.384443, 0.628435", \
            "0.0439164, 0.0795392, 0.107183, 0.155956, 0.2413, 0.386497, 0.629845", \
            "0.0543097, 0.0893714, 0.114643, 0.160809, 0.243918, 0.387823, 0.631458", \
            "0.0665233, 0.104248, 0.12784, 0.17088, 0.250503, 0.391793, 0.634071" \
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
            "0.0927443, 0.146672, 0.179511, 0.232686, 0.320852, 0.467773, 0.711889", \
            "0.119354, 0.172553, 0.205411, 0.258754, 0.347292, 0.49413, 0.738393", \
            "0.145079, 0.198461, 0.231328, 0.284728, 0.373414, 0.520229, 0.764836", \
            "0.183846, 0.238434, 0.271426, 0.324921, 0.413547, 0.560463, 0.805054", \
            "0.238213, 0.296119, 0.328907, 0.382143, 0.470924, 0.617931, 0.862282", \
            "0.313586, 0.378708, 0.412006, 0.465111, 0.55358, 0.700674, 0.945886", \
            "0.419771, 0.497017, 0.533172, 0.58757, 0.676736, 0.824788, 1.07091" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0287605, 0.0909574, 0.136467, 0.213036, 0.341868, 0.556005, 0.914895", \
            "0.0287944, 0.0908817, 0.136586, 0.213017, 0.341472, 0.5556, 0.913481", \
            "0.0309529, 0.0913291, 0.136713, 0.213084, 0.341609, 0.556674, 0.913019", \
            "0.0364907, 0.0935047, 0.137941, 0.213381, 0.341513, 0.556828, 0.914426", \
            "0.0453027, 0.0975097, 0.140474, 0.215175, 0.34328, 0.557172, 0.915573", \
            "0.0561081, 0.105969, 0.14583, 0.217579, 0.344496, 0.558647, 0.916573", \
            "0.0691902, 0.120741, 0.157264, 0.224962, 0.348111, 0.560637, 0.916465" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.096426, 0.140827, 0.165415, 0.204328, 0.268123, 0.373961, 0.549855", \
            "0.121055, 0.164946, 0.189633, 0.228642, 0.292537, 0.398345, 0.574086", \
            "0.144897, 0.189449, 0.214275, 0.253288, 0.317272, 0.423188, 0.598983", \
            "0.17914, 0.225604, 0.250937, 0.290588, 0.354758, 0.460553, 0.636268", \
            "0.224772, 0.274822, 0.300487, 0.340121, 0.404552, 0.510916, 0.687082", \
            "0.283074, 0.340124, 0.367087, 0.407341, 0.471923, 0.578063, 0.754599", \
            "0.355958, 0.424035, 0.454689, 0.497648, 0.563881, 0.671246, 0.848877" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0273399, 0.0697217, 0.0999804, 0.151109, 0.237966, 0.384129, 0.628328", \
            "0.0274034, 0.0697697, 0.0999689, 0.151057, 0.237939, 0.384121, 0.62846", \
            "0.0299123, 0.0704914, 0.100377, 0.151174, 0.238006, 0.38419, 0.628421", \
            "0.0353043, 0.0740499, 0.103322, 0.153305, 0.239217, 0.384443, 0.628435", \
            "0.0439164, 0.0795392, 0.107183, 0.155956, 0.2413, 0.386497, 0.629845", \
            "0.0543097, 0.0893714, 0.114643, 0.160809, 0.243918, 0.387823, 0.631458", \
            "0.0665233, 0.104248, 0.12784, 0.17088, 0.250503, 0.391793, 0.634071" \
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
            "0.0223173, 0.0233652, 0.0235102, 0.0235979, 0.0236504, 0.0236917, 0.023725", \
            "0.0219342, 0.0228405, 0.0230424, 0.0231875, 0.0232785, 0.0233362, 0.0233813", \
            "0.0218178, 0.0226484, 0.0228952, 0.0230933, 0.0232352, 0.0233264, 0.0233892", \
            "0.0221945, 0.0228176, 0.0230698, 0.0233116, 0.0235038, 0.0236435, 0.0237394", \
            "0.0237771, 0.0240593, 0.0242867, 0.0245539, 0.0247888, 0.0249775, 0.0251107", \
            "0.0273556, 0.0272546, 0.0274515, 0.0277106, 0.0280067, 0.0282956, 0.0285432", \
            "0.0341346, 0.0337561, 0.0339421, 0.0342628, 0.0347089, 0.0352376, 0.0357822" \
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
            "0.00909391, 0.0102393, 0.0104581, 0.0105888, 0.0106555, 0.0106886, 0.010711", \
            "0.00857275, 0.00947322, 0.00973571, 0.00994243, 0.0100777, 0.0101554, 0.0101985", \
            "0.00841357, 0.00919525, 0.00947896, 0.00973984, 0.00994034, 0.0100659, 0.0101416", \
            "0.00877913, 0.00929269, 0.00955793, 0.00983738, 0.0100931, 0.0102922, 0.0104308", \
            "0.0103175, 0.0104975, 0.0107002, 0.0109586, 0.0112305, 0.0114754, 0.0116694", \
            "0.0140355, 0.0138388, 0.0139701, 0.0141756, 0.0144467, 0.0147441, 0.0150172", \
            "0.0209362, 0.020591, 0.0207537, 0.0210608, 0.0214653, 0.0219293, 0.0224001" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00909391, 0.0102393, 0.0104581, 0.0105888, 0.0106555, 0.0106886, 0.010711", \
            "0.00857275, 0.00947322, 0.00973571, 0.00994243, 0.0100777, 0.0101554, 0.0101985", \
            "0.00841357, 0.00919525, 0.00947896, 0.00973984, 0.00994034, 0.0100659, 0.0101416", \
            "0.00877913, 0.00929269, 0.00955793, 0.00983738, 0.0100931, 0.0102922, 0.0104308", \
            "0.0103175, 0.0104975, 0.0107002, 0.0109586, 0.0112305, 0.0114754, 0.0116694", \
            "0.0140355, 0.0138388, 0.0139701, 0.0141756, 0.0144467, 0.0147441, 0.0150172", \
            "0.0209362, 0.020591, 0.0207537, 0.0210608, 0.0214653, 0.0219293, 0.0224001" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0223173, 0.0233652, 0.0235102, 0.0235979, 0.0236504, 0.0236917, 0.023725", \
            "0.0219342, 0.0228405, 0.0230424, 0.0231875, 0.0232785, 0.0233362, 0.0233813", \
            "0.0218178, 0.0226484, 0.0228952, 0.0230933, 0.0232352, 0.0233264, 0.0233892", \
            "0.0221945, 0.0228176, 0.0230698, 0.0233116, 0.0235038, 0.0236435, 0.0237394", \
            "0.0237771, 0.0240593, 0.0242867, 0.0245539, 0.0247888, 0.0249775, 0.0251107", \
            "0.0273556, 0.0272546, 0.0274515, 0.0277106, 0.0280067, 0.0282956, 0.0285432", \
            "0.0341346, 0.0337561, 0.0339421, 0.0342628, 0.0347089, 0.0352376, 0.0357822" \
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
            "0.0106437, 0.0118053, 0.0120249, 0.0121455, 0.0121971, 0.0122115, 0.0122196", \
            "0.0099814, 0.0108556, 0.0111185, 0.011332, 0.0114746, 0.0115441, 0.0115767", \
            "0.00989847, 0.0105843, 0.0108497, 0.0111117, 0.0113134, 0.0114429, 0.0115175", \
            "0.0104215, 0.0108199, 0.0110663, 0.0113238, 0.0115721, 0.0117614, 0.0118955", \
            "0.01222, 0.0122417, 0.0124379, 0.0126395, 0.0128981, 0.0131274, 0.0133309", \
            "0.0162989, 0.0158941, 0.0160031, 0.0161507, 0.0163745, 0.0166573, 0.0169084", \
            "0.0241375, 0.0235454, 0.0235687, 0.0237185, 0.0240625, 0.0243764, 0.0247958" \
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
            "0.0209788, 0.0220575, 0.0221901, 0.022262, 0.0223014, 0.0223301, 0.0223544", \
            "0.0204421, 0.0213085, 0.0215107, 0.0216567, 0.0217455, 0.021802, 0.0218404", \
            "0.0204568, 0.0211916, 0.0214419, 0.0216445, 0.0217963, 0.0218872, 0.0219539", \
            "0.0211334, 0.021595, 0.021843, 0.0220805, 0.0222734, 0.0224254, 0.0225244", \
            "0.023044, 0.0231199, 0.023335, 0.0235716, 0.0238228, 0.0239947, 0.0241298", \
            "0.0270893, 0.0267502, 0.0268971, 0.0271175, 0.0274051, 0.0276355, 0.0278671", \
            "0.0348594, 0.0341988, 0.0342858, 0.0344831, 0.0348413, 0.0352543, 0.0357211" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0106437, 0.0118053, 0.0120249, 0.0121455, 0.0121971, 0.0122115, 0.0122196", \
            "0.0099814, 0.0108556, 0.0111185, 0.011332, 0.0114746, 0.0115441, 0.0115767", \
            "0.00989847, 0.0105843, 0.0108497, 0.0111117, 0.0113134, 0.0114429, 0.0115175", \
            "0.0104215, 0.0108199, 0.0110663, 0.0113238, 0.0115721, 0.0117614, 0.0118955", \
            "0.01222, 0.0122417, 0.0124379, 0.0126395, 0.0128981, 0.0131274, 0.0133309", \
            "0.0162989, 0.0158941, 0.0160031, 0.0161507, 0.0163745, 0.0166573, 0.0169084", \
            "0.0241375, 0.0235454, 0.0235687, 0.0237185, 0.0240625, 0.0243764, 0.0247958" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0209788, 0.0220575, 0.0221901, 0.022262, 0.0223014, 0.0223301, 0.0223544", \
            "0.0204421, 0.0213085, 0.0215107, 0.0216567, 0.0217455, 0.021802, 0.0218404", \
            "0.0204568, 0.0211916, 0.0214419, 0.0216445, 0.0217963, 0.0218872, 0.0219539", \
            "0.0211334, 0.021595, 0.021843, 0.0220805, 0.0222734, 0.0224254, 0.0225244", \
            "0.023044, 0.0231199, 0.023335, 0.0235716, 0.0238228, 0.0239947, 0.0241298", \
            "0.0270893, 0.0267502, 0.0268971, 0.0271175, 0.0274051, 0.0276355, 0.0278671", \
            "0.0348594, 0.0341988, 0.0342858, 0.0344831, 0.0348413, 0.0352543, 0.0357211" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00604106;
      rise_capacitance : 0.00600421;
      rise_capacitance_range (0.0058309, 0.00626336);
      fall_capacitance : 0.00607791;
      fall_capacitance_range (0.00596716, 0.00619996);
      internal_power () {
        when : "!B";
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00555661, -0.00555659, -0.00555665, -0.00555664, -0.00555662, -0.00555663, -0.00555672" \
          );
        }
      }
      internal_power () {
        when : "B";
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00602674, 0.00602689, 0.00602731, 0.00602788, 0.0060289, 0.00603111, 0.0060349" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00555661, -0.00555659, -0.00555665, -0.00555664, -0.00555662, -0.00555663, -0.00555672" \
          );
        }
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00602674, 0.00602689, 0.00602731, 0.00602788, 0.0060289, 0.00603111, 0.0060349" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00545104;
      rise_capacitance : 0.00547346;
      rise_capacitance_range (0.00497264, 0.00601243);
      fall_capacitance : 0.00542862;
      fall_capacitance_range (0.00485627, 0.00602655);
      internal_power () {
        when : "!A";
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00480907, -0.00480916, -0.00480927, -0.0048094, -0.00480981, -0.00481047, -0.00481201" \
          );
        }
      }
      internal_power () {
        when : "A";
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00416606, 0.0041662, 0.00416584, 0.00416555, 0.00416492, 0.00416405, 0.00416213" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00480907, -0.00480916, -0.00480927, -0.0048094, -0.00480981, -0.00481047, -0.00481201" \
          );
        }
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00416606, 0.0041662, 0.00416584, 0.00416555, 0.00416492, 0.00416405, 0.00416213" \
          );
        }
      }
    }
  }
}
