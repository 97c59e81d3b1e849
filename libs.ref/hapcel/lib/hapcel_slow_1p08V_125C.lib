/************************************************************************
 Hapcel hapcel_slow_1p08V_125C: hap_c2_1.
 Written by char/char.tcl (ngspice-45, kit models mos_ss, 1.08 V,
 125 C); do not edit, regenerate: `make lib`.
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
    cell_leakage_power : 649.031;
    leakage_power () {
      value : 479.836;
      when : "!A&!B&!Z";
    }
    leakage_power () {
      value : 574.491;
      when : "A&!B&!Z";
    }
    leakage_power () {
      value : 528.632;
      when : "A&B&Z";
    }
    leakage_power () {
      value : 821.835;
      when : "!A&B&Z";
    }
    leakage_power () {
      value : 924.384;
      when : "A&!B&Z";
    }
    leakage_power () {
      value : 565.011;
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
            "0.228868, 0.335844, 0.396523, 0.493428, 0.653237, 0.918712, 1.36004", \
            "0.258141, 0.365021, 0.425778, 0.522689, 0.682582, 0.947812, 1.38888", \
            "0.284949, 0.391577, 0.452419, 0.549439, 0.709333, 0.97452, 1.41597", \
            "0.336703, 0.44356, 0.504577, 0.601686, 0.761717, 1.02715, 1.46814", \
            "0.422775, 0.533896, 0.595757, 0.693238, 0.853441, 1.11896, 1.56036", \
            "0.543733, 0.664003, 0.727392, 0.826019, 0.986925, 1.25222, 1.6931", \
            "0.699512, 0.837416, 0.903824, 1.00435, 1.16573, 1.43145, 1.872" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0646906, 0.167644, 0.241249, 0.365606, 0.576673, 0.930987, 1.52258", \
            "0.0647219, 0.167581, 0.241207, 0.365454, 0.576511, 0.930784, 1.52208", \
            "0.0647324, 0.167608, 0.241206, 0.365447, 0.576502, 0.930439, 1.52232", \
            "0.0654896, 0.167856, 0.241321, 0.365476, 0.576517, 0.930401, 1.52192", \
            "0.0743771, 0.172453, 0.244265, 0.366901, 0.576897, 0.930583, 1.52183", \
            "0.0925632, 0.184413, 0.253738, 0.373715, 0.581254, 0.932788, 1.52235", \
            "0.122149, 0.207831, 0.272068, 0.386418, 0.589159, 0.937983, 1.52644" \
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
            "0.216973, 0.345547, 0.425803, 0.556396, 0.77417, 1.13578, 1.738", \
            "0.247112, 0.375323, 0.455635, 0.58648, 0.804172, 1.16555, 1.76884", \
            "0.276814, 0.404462, 0.484941, 0.615766, 0.833734, 1.19547, 1.79753", \
            "0.334795, 0.46228, 0.542803, 0.674209, 0.892088, 1.25414, 1.85634", \
            "0.435919, 0.565418, 0.646015, 0.777347, 0.995595, 1.35814, 1.9612", \
            "0.5871, 0.723625, 0.804409, 0.935713, 1.15369, 1.51596, 2.11969", \
            "0.800076, 0.953249, 1.03485, 1.16591, 1.38385, 1.74651, 2.34811" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0656041, 0.217114, 0.328056, 0.512795, 0.823455, 1.34181, 2.20526", \
            "0.0655329, 0.21699, 0.327937, 0.512632, 0.823045, 1.34157, 2.20383", \
            "0.0655379, 0.217113, 0.327924, 0.512784, 0.823193, 1.3415, 2.20518", \
            "0.0663002, 0.217332, 0.327935, 0.512712, 0.823364, 1.34152, 2.20502", \
            "0.0746202, 0.219335, 0.328857, 0.51252, 0.823406, 1.34157, 2.2041", \
            "0.092189, 0.227071, 0.333399, 0.515068, 0.823233, 1.34109, 2.20336", \
            "0.123563, 0.245144, 0.345112, 0.521703, 0.828553, 1.34362, 2.20624" \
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
            "0.216973, 0.345547, 0.425803, 0.556396, 0.77417, 1.13578, 1.738", \
            "0.247112, 0.375323, 0.455635, 0.58648, 0.804172, 1.16555, 1.76884", \
            "0.276814, 0.404462, 0.484941, 0.615766, 0.833734, 1.19547, 1.79753", \
            "0.334795, 0.46228, 0.542803, 0.674209, 0.892088, 1.25414, 1.85634", \
            "0.435919, 0.565418, 0.646015, 0.777347, 0.995595, 1.35814, 1.9612", \
            "0.5871, 0.723625, 0.804409, 0.935713, 1.15369, 1.51596, 2.11969", \
            "0.800076, 0.953249, 1.03485, 1.16591, 1.38385, 1.74651, 2.34811" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0656041, 0.217114, 0.328056, 0.512795, 0.823455, 1.34181, 2.20526", \
            "0.0655329, 0.21699, 0.327937, 0.512632, 0.823045, 1.34157, 2.20383", \
            "0.0655379, 0.217113, 0.327924, 0.512784, 0.823193, 1.3415, 2.20518", \
            "0.0663002, 0.217332, 0.327935, 0.512712, 0.823364, 1.34152, 2.20502", \
            "0.0746202, 0.219335, 0.328857, 0.51252, 0.823406, 1.34157, 2.2041", \
            "0.092189, 0.227071, 0.333399, 0.515068, 0.823233, 1.34109, 2.20336", \
            "0.123563, 0.245144, 0.345112, 0.521703, 0.828553, 1.34362, 2.20624" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.228868, 0.335844, 0.396523, 0.493428, 0.653237, 0.918712, 1.36004", \
            "0.258141, 0.365021, 0.425778, 0.522689, 0.682582, 0.947812, 1.38888", \
            "0.284949, 0.391577, 0.452419, 0.549439, 0.709333, 0.97452, 1.41597", \
            "0.336703, 0.44356, 0.504577, 0.601686, 0.761717, 1.02715, 1.46814", \
            "0.422775, 0.533896, 0.595757, 0.693238, 0.853441, 1.11896, 1.56036", \
            "0.543733, 0.664003, 0.727392, 0.826019, 0.986925, 1.25222, 1.6931", \
            "0.699512, 0.837416, 0.903824, 1.00435, 1.16573, 1.43145, 1.872" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0646906, 0.167644, 0.241249, 0.365606, 0.576673, 0.930987, 1.52258", \
            "0.0647219, 0.167581, 0.241207, 0.365454, 0.576511, 0.930784, 1.52208", \
            "0.0647324, 0.167608, 0.241206, 0.365447, 0.576502, 0.930439, 1.52232", \
            "0.0654896, 0.167856, 0.241321, 0.365476, 0.576517, 0.930401, 1.52192", \
            "0.0743771, 0.172453, 0.244265, 0.366901, 0.576897, 0.930583, 1.52183", \
            "0.0925632, 0.184413, 0.253738, 0.373715, 0.581254, 0.932788, 1.52235", \
            "0.122149, 0.207831, 0.272068, 0.386418, 0.589159, 0.937983, 1.52644" \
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
            "0.216178, 0.344929, 0.425136, 0.555747, 0.773551, 1.1355, 1.73775", \
            "0.243915, 0.372083, 0.452481, 0.583258, 0.80119, 1.16315, 1.76531", \
            "0.273851, 0.401322, 0.481819, 0.612756, 0.830916, 1.19243, 1.79553", \
            "0.335811, 0.462977, 0.543461, 0.674864, 0.892991, 1.25544, 1.85825", \
            "0.443186, 0.57239, 0.652696, 0.783984, 1.00226, 1.36485, 1.96831", \
            "0.596342, 0.732517, 0.812691, 0.943837, 1.16202, 1.52444, 2.12742", \
            "0.803817, 0.959179, 1.03943, 1.16944, 1.3869, 1.74933, 2.35161" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0655925, 0.217163, 0.327957, 0.512944, 0.823143, 1.33997, 2.2055", \
            "0.065559, 0.217213, 0.3278, 0.512903, 0.822849, 1.3407, 2.20447", \
            "0.0655931, 0.217117, 0.327701, 0.512667, 0.823054, 1.34157, 2.20225", \
            "0.066378, 0.217192, 0.327693, 0.512377, 0.822674, 1.33963, 2.20448", \
            "0.0775128, 0.219814, 0.329173, 0.512439, 0.822659, 1.34052, 2.20279", \
            "0.101381, 0.228527, 0.33469, 0.516402, 0.825402, 1.3415, 2.20272", \
            "0.136934, 0.249493, 0.3472, 0.522857, 0.829472, 1.34538, 2.20608" \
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
            "0.230131, 0.337546, 0.3982, 0.495067, 0.655138, 0.920297, 1.36155", \
            "0.254928, 0.361748, 0.422522, 0.519493, 0.679262, 0.944333, 1.38584", \
            "0.282992, 0.389431, 0.450185, 0.547162, 0.706908, 0.972567, 1.4135", \
            "0.341442, 0.44796, 0.509089, 0.606243, 0.76629, 1.03157, 1.47289", \
            "0.439869, 0.550728, 0.612426, 0.709803, 0.870205, 1.13545, 1.5762", \
            "0.572463, 0.691366, 0.754008, 0.852495, 1.01401, 1.27934, 1.71998", \
            "0.737023, 0.874988, 0.93975, 1.03851, 1.19908, 1.4646, 1.90671" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0648108, 0.167717, 0.2414, 0.365689, 0.576869, 0.930868, 1.52239", \
            "0.0644654, 0.167602, 0.241254, 0.365489, 0.57646, 0.93063, 1.52248", \
            "0.0647968, 0.167635, 0.241243, 0.365477, 0.576535, 0.930744, 1.52216", \
            "0.0655428, 0.16789, 0.241376, 0.365415, 0.576494, 0.93045, 1.52197", \
            "0.0773925, 0.173436, 0.244918, 0.367159, 0.57699, 0.930476, 1.52188", \
            "0.101074, 0.186377, 0.254909, 0.375132, 0.5827, 0.93425, 1.52244", \
            "0.135575, 0.212691, 0.274067, 0.386937, 0.589836, 0.939851, 1.52915" \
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
            "0.216178, 0.344929, 0.425136, 0.555747, 0.773551, 1.1355, 1.73775", \
            "0.243915, 0.372083, 0.452481, 0.583258, 0.80119, 1.16315, 1.76531", \
            "0.273851, 0.401322, 0.481819, 0.612756, 0.830916, 1.19243, 1.79553", \
            "0.335811, 0.462977, 0.543461, 0.674864, 0.892991, 1.25544, 1.85825", \
            "0.443186, 0.57239, 0.652696, 0.783984, 1.00226, 1.36485, 1.96831", \
            "0.596342, 0.732517, 0.812691, 0.943837, 1.16202, 1.52444, 2.12742", \
            "0.803817, 0.959179, 1.03943, 1.16944, 1.3869, 1.74933, 2.35161" \
          );
        }
        rise_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0655925, 0.217163, 0.327957, 0.512944, 0.823143, 1.33997, 2.2055", \
            "0.065559, 0.217213, 0.3278, 0.512903, 0.822849, 1.3407, 2.20447", \
            "0.0655931, 0.217117, 0.327701, 0.512667, 0.823054, 1.34157, 2.20225", \
            "0.066378, 0.217192, 0.327693, 0.512377, 0.822674, 1.33963, 2.20448", \
            "0.0775128, 0.219814, 0.329173, 0.512439, 0.822659, 1.34052, 2.20279", \
            "0.101381, 0.228527, 0.33469, 0.516402, 0.825402, 1.3415, 2.20272", \
            "0.136934, 0.249493, 0.3472, 0.522857, 0.829472, 1.34538, 2.20608" \
          );
        }
        cell_fall (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.230131, 0.337546, 0.3982, 0.495067, 0.655138, 0.920297, 1.36155", \
            "0.254928, 0.361748, 0.422522, 0.519493, 0.679262, 0.944333, 1.38584", \
            "0.282992, 0.389431, 0.450185, 0.547162, 0.706908, 0.972567, 1.4135", \
            "0.341442, 0.44796, 0.509089, 0.606243, 0.76629, 1.03157, 1.47289", \
            "0.439869, 0.550728, 0.612426, 0.709803, 0.870205, 1.13545, 1.5762", \
            "0.572463, 0.691366, 0.754008, 0.852495, 1.01401, 1.27934, 1.71998", \
            "0.737023, 0.874988, 0.93975, 1.03851, 1.19908, 1.4646, 1.90671" \
          );
        }
        fall_transition (TIMING_DELAY_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0648108, 0.167717, 0.2414, 0.365689, 0.576869, 0.930868, 1.52239", \
            "0.0644654, 0.167602, 0.241254, 0.365489, 0.57646, 0.93063, 1.52248", \
            "0.0647968, 0.167635, 0.241243, 0.365477, 0.576535, 0.930744, 1.52216", \
            "0.0655428, 0.16789, 0.241376, 0.365415, 0.576494, 0.93045, 1.52197", \
            "0.0773925, 0.173436, 0.244918, 0.367159, 0.57699, 0.930476, 1.52188", \
            "0.101074, 0.186377, 0.254909, 0.375132, 0.5827, 0.93425, 1.52244", \
            "0.135575, 0.212691, 0.274067, 0.386937, 0.589836, 0.939851, 1.52915" \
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
            "0.0141153, 0.0147555, 0.0148259, 0.0148616, 0.0148825, 0.0149014, 0.0149237", \
            "0.0139306, 0.0145658, 0.0146463, 0.0146892, 0.0147113, 0.0147271, 0.0147446", \
            "0.0138266, 0.0144445, 0.0145419, 0.014599, 0.0146304, 0.0146505, 0.0146696", \
            "0.0136794, 0.0142655, 0.0143934, 0.0144841, 0.01454, 0.0145741, 0.0145993", \
            "0.0135266, 0.0140609, 0.0142153, 0.0143484, 0.014447, 0.0145127, 0.0145575", \
            "0.0136267, 0.0140166, 0.0141805, 0.014339, 0.0144779, 0.0145801, 0.0146474", \
            "0.01431, 0.0145051, 0.0146449, 0.0148089, 0.0149737, 0.0151094, 0.0152165" \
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
            "0.00622234, 0.0069355, 0.00705082, 0.00711021, 0.00713272, 0.00714066, 0.00714927", \
            "0.00594321, 0.0066384, 0.00676987, 0.00684686, 0.00687735, 0.00688606, 0.00688961", \
            "0.0058088, 0.00644741, 0.00659164, 0.00669107, 0.00674428, 0.00676629, 0.00677508", \
            "0.00561902, 0.00618623, 0.00634547, 0.00648368, 0.00657609, 0.00662886, 0.00665544", \
            "0.00545356, 0.00593836, 0.00610364, 0.00627063, 0.0064141, 0.00651711, 0.00658349", \
            "0.00555899, 0.00591903, 0.00607631, 0.00623783, 0.00640418, 0.006552, 0.00666231", \
            "0.00627378, 0.00647282, 0.00659778, 0.00674502, 0.00690999, 0.0070767, 0.00722581" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.00622234, 0.0069355, 0.00705082, 0.00711021, 0.00713272, 0.00714066, 0.00714927", \
            "0.00594321, 0.0066384, 0.00676987, 0.00684686, 0.00687735, 0.00688606, 0.00688961", \
            "0.0058088, 0.00644741, 0.00659164, 0.00669107, 0.00674428, 0.00676629, 0.00677508", \
            "0.00561902, 0.00618623, 0.00634547, 0.00648368, 0.00657609, 0.00662886, 0.00665544", \
            "0.00545356, 0.00593836, 0.00610364, 0.00627063, 0.0064141, 0.00651711, 0.00658349", \
            "0.00555899, 0.00591903, 0.00607631, 0.00623783, 0.00640418, 0.006552, 0.00666231", \
            "0.00627378, 0.00647282, 0.00659778, 0.00674502, 0.00690999, 0.0070767, 0.00722581" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0141153, 0.0147555, 0.0148259, 0.0148616, 0.0148825, 0.0149014, 0.0149237", \
            "0.0139306, 0.0145658, 0.0146463, 0.0146892, 0.0147113, 0.0147271, 0.0147446", \
            "0.0138266, 0.0144445, 0.0145419, 0.014599, 0.0146304, 0.0146505, 0.0146696", \
            "0.0136794, 0.0142655, 0.0143934, 0.0144841, 0.01454, 0.0145741, 0.0145993", \
            "0.0135266, 0.0140609, 0.0142153, 0.0143484, 0.014447, 0.0145127, 0.0145575", \
            "0.0136267, 0.0140166, 0.0141805, 0.014339, 0.0144779, 0.0145801, 0.0146474", \
            "0.01431, 0.0145051, 0.0146449, 0.0148089, 0.0149737, 0.0151094, 0.0152165" \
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
            "0.0070938, 0.00781819, 0.00793181, 0.00798074, 0.00799388, 0.00799462, 0.00799452", \
            "0.0068162, 0.00749785, 0.00763331, 0.00771142, 0.00773821, 0.00773851, 0.00773347", \
            "0.00664036, 0.00724705, 0.00739105, 0.00749699, 0.00755249, 0.00757069, 0.00757538", \
            "0.00641385, 0.00692734, 0.00708262, 0.00722373, 0.00733049, 0.00738286, 0.00741121", \
            "0.00631571, 0.00674286, 0.00688887, 0.0070565, 0.00721036, 0.00730476, 0.00737047", \
            "0.00659593, 0.00689767, 0.00705638, 0.00720086, 0.00735082, 0.00749868, 0.00759944", \
            "0.00759394, 0.00772116, 0.00784849, 0.00797636, 0.00813914, 0.0083289, 0.00844464" \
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
            "0.0133183, 0.0139827, 0.0140428, 0.0140687, 0.0140789, 0.0140883, 0.0141025", \
            "0.0130253, 0.0136654, 0.0137435, 0.01378, 0.0137928, 0.0138015, 0.0138155", \
            "0.0128781, 0.0134682, 0.013567, 0.0136224, 0.0136522, 0.0136669, 0.0136821", \
            "0.0126959, 0.0132428, 0.0133691, 0.0134745, 0.0135277, 0.0135691, 0.0135917", \
            "0.0126236, 0.013078, 0.0132377, 0.013384, 0.0134914, 0.0135669, 0.0136171", \
            "0.0129088, 0.0132408, 0.0133906, 0.0135568, 0.0136846, 0.0138007, 0.0138765", \
            "0.0139078, 0.014034, 0.014163, 0.0143189, 0.0144654, 0.0146354, 0.0147181" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0070938, 0.00781819, 0.00793181, 0.00798074, 0.00799388, 0.00799462, 0.00799452", \
            "0.0068162, 0.00749785, 0.00763331, 0.00771142, 0.00773821, 0.00773851, 0.00773347", \
            "0.00664036, 0.00724705, 0.00739105, 0.00749699, 0.00755249, 0.00757069, 0.00757538", \
            "0.00641385, 0.00692734, 0.00708262, 0.00722373, 0.00733049, 0.00738286, 0.00741121", \
            "0.00631571, 0.00674286, 0.00688887, 0.0070565, 0.00721036, 0.00730476, 0.00737047", \
            "0.00659593, 0.00689767, 0.00705638, 0.00720086, 0.00735082, 0.00749868, 0.00759944", \
            "0.00759394, 0.00772116, 0.00784849, 0.00797636, 0.00813914, 0.0083289, 0.00844464" \
          );
        }
        fall_power (POWER_7x7ds1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133183, 0.0139827, 0.0140428, 0.0140687, 0.0140789, 0.0140883, 0.0141025", \
            "0.0130253, 0.0136654, 0.0137435, 0.01378, 0.0137928, 0.0138015, 0.0138155", \
            "0.0128781, 0.0134682, 0.013567, 0.0136224, 0.0136522, 0.0136669, 0.0136821", \
            "0.0126959, 0.0132428, 0.0133691, 0.0134745, 0.0135277, 0.0135691, 0.0135917", \
            "0.0126236, 0.013078, 0.0132377, 0.013384, 0.0134914, 0.0135669, 0.0136171", \
            "0.0129088, 0.0132408, 0.0133906, 0.0135568, 0.0136846, 0.0138007, 0.0138765", \
            "0.0139078, 0.014034, 0.014163, 0.0143189, 0.0144654, 0.0146354, 0.0147181" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00553638;
      rise_capacitance : 0.00550745;
      rise_capacitance_range (0.00531925, 0.0057296);
      fall_capacitance : 0.0055653;
      fall_capacitance_range (0.00545752, 0.00566805);
      internal_power () {
        when : "!B";
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00338151, -0.00338152, -0.00338152, -0.00338153, -0.00338149, -0.0033815, -0.00338159" \
          );
        }
      }
      internal_power () {
        when : "B";
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00371565, 0.00371609, 0.00371641, 0.00371644, 0.00371785, 0.00371944, 0.0037233" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00338151, -0.00338152, -0.00338152, -0.00338153, -0.00338149, -0.0033815, -0.00338159" \
          );
        }
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00371565, 0.00371609, 0.00371641, 0.00371644, 0.00371785, 0.00371944, 0.0037233" \
          );
        }
      }
    }
    pin (B) {
      direction : "input";
      max_transition : 2.5074;
      capacitance : 0.00498874;
      rise_capacitance : 0.00500764;
      rise_capacitance_range (0.00456452, 0.00547101);
      fall_capacitance : 0.00496984;
      fall_capacitance_range (0.00446606, 0.00547943);
      internal_power () {
        when : "!A";
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00285918, -0.00285925, -0.00285937, -0.0028595, -0.0028599, -0.00286071, -0.00286228" \
          );
        }
      }
      internal_power () {
        when : "A";
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00268006, 0.00267903, 0.00267834, 0.00267807, 0.00267726, 0.00267623, 0.00267211" \
          );
        }
      }
      internal_power () {
        rise_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "-0.00285918, -0.00285925, -0.00285937, -0.0028595, -0.0028599, -0.00286071, -0.00286228" \
          );
        }
        fall_power (passive_POWER_7x1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          values ( \
            "0.00268006, 0.00267903, 0.00267834, 0.00267807, 0.00267726, 0.00267623, 0.00267211" \
          );
        }
      }
    }
  }
}
