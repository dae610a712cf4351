/* wardix_typ_1p20V_25C: written by python -m wardix.characterise from the netlists of signoff extract */
library (wardix_typ_1p20V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (wardix_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : wardix_typ_1p20V_25C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (power_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (passive_power_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  lu_table_template (constraint_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.0186, 0.6408");
    index_2 ("0.0186, 0.6408");
  }
  cell (wdx_dicelat_1) {
    area : 59.8752;
    cell_leakage_power : 414.619;
    leakage_power () {
      value : 371.191;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 500.795;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 401.05;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 529.616;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 327.6;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 357.459;
      when : "D&GATE&Q";
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.174427, 0.25896, 0.400809, 0.793833, 1.20268", \
"0.211921, 0.295035, 0.437196, 0.830239, 1.23939", \
"0.320755, 0.405078, 0.546104, 0.93951, 1.34853", \
"0.667488, 0.757564, 0.901153, 1.29322, 1.70144", \
"1.05985, 1.15514, 1.30085, 1.69377, 2.10195" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0282171, 0.126676, 0.33063, 0.900504, 1.49412", \
"0.0281771, 0.126686, 0.33063, 0.900493, 1.49414", \
"0.0277713, 0.126665, 0.330642, 0.900523, 1.4941", \
"0.0266631, 0.126736, 0.330738, 0.900596, 1.49416", \
"0.0265755, 0.126787, 0.330757, 0.90063, 1.49424" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.186395, 0.247586, 0.339318, 0.591379, 0.853922", \
"0.220992, 0.281243, 0.371954, 0.62521, 0.887926", \
"0.309068, 0.370821, 0.460836, 0.713865, 0.976663", \
"0.52865, 0.596799, 0.689787, 0.940104, 1.20309", \
"0.717655, 0.787067, 0.88392, 1.13602, 1.39841" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0213024, 0.0799598, 0.200291, 0.541957, 0.898161", \
"0.0212999, 0.0799626, 0.200293, 0.541961, 0.898161", \
"0.0214406, 0.0800042, 0.2003, 0.541973, 0.898159", \
"0.0226464, 0.0808672, 0.200659, 0.542225, 0.898388", \
"0.0237872, 0.0816042, 0.200874, 0.542329, 0.898605" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.145823, 0.229844, 0.371374, 0.76451, 1.17402", \
"0.185537, 0.268887, 0.410685, 0.803997, 1.21321", \
"0.295686, 0.378781, 0.520398, 0.913553, 1.32265", \
"0.538692, 0.629972, 0.767716, 1.16082, 1.56862", \
"0.721572, 0.816052, 0.955839, 1.3453, 1.75294" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0275844, 0.126643, 0.330637, 0.900453, 1.4941", \
"0.0277292, 0.126657, 0.330631, 0.900501, 1.49411", \
"0.0270358, 0.126626, 0.33065, 0.900517, 1.49411", \
"0.0292652, 0.12697, 0.330943, 0.900787, 1.49423", \
"0.0301847, 0.127241, 0.330981, 0.900877, 1.49452" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.141348, 0.202095, 0.293574, 0.545933, 0.808569", \
"0.18229, 0.242374, 0.333991, 0.586553, 0.849349", \
"0.291616, 0.352981, 0.443127, 0.696037, 0.958709", \
"0.52126, 0.588266, 0.681378, 0.928798, 1.19165", \
"0.697192, 0.766206, 0.865332, 1.1076, 1.3705" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0212197, 0.0799369, 0.200301, 0.541935, 0.898166", \
"0.0211939, 0.0799401, 0.200287, 0.541961, 0.898154", \
"0.021045, 0.0798993, 0.200286, 0.541975, 0.89818", \
"0.0229149, 0.0800516, 0.200122, 0.54154, 0.897913", \
"0.0252077, 0.0803527, 0.20027, 0.54167, 0.89772" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0443093, 0.0447087, 0.0444404, 0.0439362, 0.0435266", \
"0.0464885, 0.0466494, 0.0462195, 0.0458363, 0.0456108", \
"0.0611533, 0.0617318, 0.0612167, 0.0605623, 0.0602499", \
"0.120065, 0.121741, 0.122267, 0.121094, 0.120507", \
"0.19969, 0.203401, 0.201981, 0.20234, 0.200585" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0546551, 0.0551433, 0.0553042, 0.0552235, 0.0551543", \
"0.055863, 0.0563436, 0.0562181, 0.0563261, 0.0563441", \
"0.0643916, 0.0650669, 0.0649669, 0.0647476, 0.0647223", \
"0.0948768, 0.0921295, 0.0970733, 0.0966216, 0.0963023", \
"0.124143, 0.125437, 0.127012, 0.131849, 0.131056" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0370646, 0.0373063, 0.037072, 0.0366487, 0.0363015", \
"0.0406922, 0.0407798, 0.0404563, 0.0401459, 0.03988", \
"0.0544747, 0.0547025, 0.054331, 0.0537695, 0.0535721", \
"0.0868805, 0.0885884, 0.0876842, 0.0865233, 0.086063", \
"0.119764, 0.122227, 0.121511, 0.117332, 0.116749" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0360227, 0.0364568, 0.0365442, 0.0365449, 0.036515", \
"0.0398682, 0.0402663, 0.0404177, 0.0404191, 0.0404251", \
"0.0537715, 0.0544747, 0.0542779, 0.0541976, 0.054166", \
"0.0855042, 0.0890939, 0.0876811, 0.0865843, 0.0864111", \
"0.117421, 0.118809, 0.120887, 0.117015, 0.116641" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00560318;
      rise_capacitance : 0.0055951;
      fall_capacitance : 0.00561126;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.152623, 0.568623", \
"0.411623, 0.758623" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.147192, 0.550192", \
"0.355192, 0.743192" \
          );
        }
      }
      timing () {
        related_pin : "GATE";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.124, -0.281", \
"-0.394, -0.543" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.134, -0.27", \
"-0.349, -0.589" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00872619, 0.00834629, 0.0092903, 0.0155007, 0.0250362");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.016007, 0.0157062, 0.0167273, 0.0230384, 0.0326035");
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.00667754;
      rise_capacitance : 0.00666852;
      fall_capacitance : 0.00668655;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00240118, 0.00227703, 0.00269207, 0.0056244, 0.0102302");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00672856, 0.00664703, 0.0071019, 0.0100525, 0.0146443");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (wdx_duplat_1) {
    area : 52.6176;
    cell_leakage_power : 621.044;
    leakage_power () {
      value : 489.962;
      when : "!DA&!DB&!GATEA&!GATEB&!QA&!QB";
    }
    leakage_power () {
      value : 693.134;
      when : "!DA&!DB&!GATEA&!GATEB&QA&QB";
    }
    leakage_power () {
      value : 582.156;
      when : "!DA&!DB&GATEA&GATEB&!QA&!QB";
    }
    leakage_power () {
      value : 819.875;
      when : "DA&DB&!GATEA&!GATEB&!QA&!QB";
    }
    leakage_power () {
      value : 558.288;
      when : "DA&DB&!GATEA&!GATEB&QA&QB";
    }
    leakage_power () {
      value : 582.852;
      when : "DA&DB&GATEA&GATEB&QA&QB";
    }
    pin (QA) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "DA";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.241941, 0.307242, 0.424504, 0.740586, 1.07003", \
"0.282047, 0.346639, 0.462629, 0.779629, 1.10935", \
"0.409066, 0.473768, 0.589952, 0.906878, 1.23715", \
"0.870949, 0.942531, 1.0648, 1.38112, 1.70988", \
"1.44963, 1.52052, 1.64591, 1.96229, 2.2903" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0185421, 0.104328, 0.26956, 0.729991, 1.20955", \
"0.0184897, 0.104327, 0.269565, 0.730034, 1.20956", \
"0.018474, 0.104328, 0.269574, 0.730026, 1.20958", \
"0.0186473, 0.104334, 0.269542, 0.729997, 1.20964", \
"0.0187631, 0.104335, 0.269544, 0.729951, 1.20958" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.263713, 0.320667, 0.415267, 0.668032, 0.929888", \
"0.303365, 0.3577, 0.452588, 0.704329, 0.96665", \
"0.426324, 0.482093, 0.576479, 0.828012, 1.09069", \
"0.897847, 0.957879, 1.05815, 1.311, 1.57294", \
"1.48001, 1.54861, 1.6504, 1.90585, 2.16743" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0180597, 0.0812028, 0.203276, 0.545154, 0.901326", \
"0.0180194, 0.081201, 0.203271, 0.545168, 0.90132", \
"0.0180102, 0.0812021, 0.203276, 0.545127, 0.901326", \
"0.0181316, 0.0812051, 0.203279, 0.545139, 0.901277", \
"0.0181538, 0.0812151, 0.203258, 0.545115, 0.901351" \
          );
        }
      }
      timing () {
        related_pin : "GATEA";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.221395, 0.286805, 0.402785, 0.719659, 1.04908", \
"0.261999, 0.326617, 0.442198, 0.759393, 1.08904", \
"0.389499, 0.453665, 0.571947, 0.888418, 1.21768", \
"0.87185, 0.940138, 1.06504, 1.38217, 1.71088", \
"1.45581, 1.53849, 1.66727, 1.985, 2.31283" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0185398, 0.104326, 0.269571, 0.729999, 1.20957", \
"0.0184922, 0.104328, 0.269566, 0.730016, 1.20957", \
"0.0184774, 0.104328, 0.269567, 0.730043, 1.20956", \
"0.0186572, 0.104325, 0.269552, 0.730019, 1.20957", \
"0.0186716, 0.104335, 0.269527, 0.729981, 1.20955" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.263149, 0.320148, 0.414347, 0.666616, 0.928598", \
"0.299626, 0.353828, 0.448253, 0.700279, 0.96281", \
"0.359697, 0.415706, 0.510644, 0.762066, 1.02432", \
"0.476905, 0.535559, 0.630817, 0.879486, 1.14161", \
"0.579644, 0.634702, 0.734958, 0.982621, 1.24556" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0180592, 0.0812002, 0.203276, 0.545164, 0.901332", \
"0.0180223, 0.0812062, 0.203282, 0.545154, 0.901299", \
"0.0180272, 0.0811978, 0.203275, 0.545143, 0.901346", \
"0.0180657, 0.0811974, 0.203257, 0.545098, 0.901324", \
"0.0180698, 0.0812056, 0.203255, 0.545093, 0.901332" \
          );
        }
      }
      internal_power () {
        related_pin : "DA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0596769, 0.0601013, 0.0611226, 0.0604696, 0.0599846", \
"0.0625825, 0.0628969, 0.063757, 0.0629933, 0.0626945", \
"0.0795168, 0.0797386, 0.0808873, 0.0799364, 0.0797821", \
"0.146188, 0.149687, 0.150961, 0.150295, 0.149402", \
"0.235238, 0.24262, 0.238589, 0.236547, 0.23567" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0976425, 0.0987522, 0.100271, 0.100235, 0.0996186", \
"0.103522, 0.103872, 0.105712, 0.104878, 0.104602", \
"0.128955, 0.12986, 0.131413, 0.130748, 0.130584", \
"0.233505, 0.235617, 0.239135, 0.239435, 0.23913", \
"0.355125, 0.360022, 0.372061, 0.37327, 0.373017" \
          );
        }
      }
      internal_power () {
        related_pin : "GATEA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0594402, 0.0599104, 0.0605593, 0.0602284, 0.0595393", \
"0.0630605, 0.063381, 0.063954, 0.0634725, 0.0629566", \
"0.0836426, 0.0837665, 0.0854874, 0.0844175, 0.0838679", \
"0.18043, 0.18295, 0.18496, 0.184882, 0.183559", \
"0.30947, 0.316961, 0.317382, 0.3169, 0.316443" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0848429, 0.0860272, 0.0873219, 0.0871068, 0.0866155", \
"0.0879043, 0.0882305, 0.0896867, 0.089167, 0.0889142", \
"0.0942501, 0.0952457, 0.0972845, 0.0961995, 0.0958773", \
"0.115726, 0.121535, 0.119499, 0.117839, 0.117364", \
"0.146457, 0.145253, 0.151286, 0.145521, 0.144993" \
          );
        }
      }
    }
    pin (DA) {
      direction : "input";
      capacitance : 0.0047787;
      rise_capacitance : 0.00478644;
      fall_capacitance : 0.00477095;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATEA";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.155372, 0.564372", \
"0.483372, 0.859372" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.157555, 0.223555", \
"0.481555, 0.501555" \
          );
        }
      }
      timing () {
        related_pin : "GATEA";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.147, -0.481", \
"-0.479, -0.817" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.148, -0.169", \
"-0.477, -0.489" \
          );
        }
      }
      internal_power () {
        when : "!GATEA";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000882059, 0.000815753, 0.00240748, 0.011998, 0.0262477");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0137839, 0.0141614, 0.015909, 0.0257421, 0.0400944");
        }
      }
    }
    pin (GATEA) {
      clock : true;
      direction : "input";
      capacitance : 0.00423193;
      rise_capacitance : 0.004225;
      fall_capacitance : 0.00423886;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00175065, 0.00167917, 0.002681, 0.00908108, 0.0186765");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0105434, 0.0106036, 0.0116455, 0.0180392, 0.0276156");
        }
      }
    }
    pin (QB) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "DB";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.237797, 0.303167, 0.420435, 0.736451, 1.06583", \
"0.277902, 0.342456, 0.458474, 0.775477, 1.10507", \
"0.404746, 0.46942, 0.585593, 0.902564, 1.23261", \
"0.86695, 0.939088, 1.06126, 1.37749, 1.70616", \
"1.44582, 1.5176, 1.64288, 1.95908, 2.28707" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0181625, 0.104267, 0.269553, 0.729997, 1.20953", \
"0.0181103, 0.104271, 0.269547, 0.730022, 1.20954", \
"0.0180848, 0.104267, 0.269545, 0.730011, 1.20956", \
"0.0182997, 0.104276, 0.269546, 0.730001, 1.20964", \
"0.0184591, 0.104278, 0.269517, 0.729947, 1.20957" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.253911, 0.310776, 0.405362, 0.657951, 0.919612", \
"0.293407, 0.347759, 0.442603, 0.69416, 0.95657", \
"0.416342, 0.472002, 0.56635, 0.817858, 1.08087", \
"0.887321, 0.947717, 1.04792, 1.30079, 1.56209", \
"1.46919, 1.53836, 1.6401, 1.89553, 2.15704" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0175537, 0.081085, 0.203263, 0.545151, 0.901297", \
"0.0175028, 0.0810831, 0.203267, 0.545154, 0.901288", \
"0.0174878, 0.0810829, 0.203257, 0.545166, 0.901302", \
"0.0176574, 0.0810827, 0.203256, 0.545172, 0.901312", \
"0.0176195, 0.0810907, 0.203234, 0.545089, 0.901321" \
          );
        }
      }
      timing () {
        related_pin : "GATEB";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.217463, 0.282902, 0.398869, 0.715668, 1.04507", \
"0.257913, 0.322484, 0.438076, 0.755211, 1.08479", \
"0.385008, 0.449105, 0.567393, 0.883931, 1.21297", \
"0.868251, 0.93728, 1.06207, 1.37905, 1.70759", \
"1.45279, 1.53642, 1.66509, 1.98264, 2.31034" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0181646, 0.104267, 0.269546, 0.729993, 1.20956", \
"0.018115, 0.104269, 0.26956, 0.730011, 1.20955", \
"0.0180843, 0.104266, 0.269543, 0.730005, 1.20957", \
"0.0183315, 0.10427, 0.269541, 0.730011, 1.20955", \
"0.0183378, 0.10428, 0.269526, 0.729974, 1.20955" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.253324, 0.310234, 0.404408, 0.656456, 0.918316", \
"0.289722, 0.343913, 0.438304, 0.690121, 0.952725", \
"0.350188, 0.405743, 0.500659, 0.752062, 1.0147", \
"0.466695, 0.525547, 0.620766, 0.869495, 1.13192", \
"0.569396, 0.624675, 0.724866, 0.972565, 1.23571" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0175532, 0.0810847, 0.203261, 0.545144, 0.901303", \
"0.0175089, 0.0810837, 0.203272, 0.545157, 0.901277", \
"0.0175126, 0.0810817, 0.203255, 0.545134, 0.901307", \
"0.0175507, 0.0810792, 0.20324, 0.545123, 0.901328", \
"0.0175507, 0.0810805, 0.203234, 0.545116, 0.901276" \
          );
        }
      }
      internal_power () {
        related_pin : "DB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0596769, 0.060138, 0.0611386, 0.0604779, 0.0600043", \
"0.0625825, 0.0629393, 0.0637729, 0.0630092, 0.0627262", \
"0.0795168, 0.0797781, 0.0809018, 0.0799509, 0.0798426", \
"0.146188, 0.14969, 0.150971, 0.150303, 0.149402", \
"0.235238, 0.242758, 0.238601, 0.236559, 0.235694" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0976425, 0.0987522, 0.100271, 0.100235, 0.0996186", \
"0.103522, 0.103872, 0.105712, 0.104878, 0.104602", \
"0.128955, 0.12986, 0.131413, 0.130748, 0.130584", \
"0.233505, 0.235617, 0.239135, 0.239435, 0.23913", \
"0.355125, 0.360022, 0.372061, 0.37327, 0.373017" \
          );
        }
      }
      internal_power () {
        related_pin : "GATEB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0594402, 0.0599469, 0.0605707, 0.0602332, 0.0595548", \
"0.0630605, 0.0634212, 0.063967, 0.0634859, 0.0629818", \
"0.0836426, 0.0838118, 0.0855053, 0.0844303, 0.083925", \
"0.18043, 0.18296, 0.184971, 0.184894, 0.183559", \
"0.30947, 0.316929, 0.31738, 0.316904, 0.31647" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0848429, 0.0860272, 0.0873219, 0.0871068, 0.0866155", \
"0.0879043, 0.0882305, 0.0896867, 0.089167, 0.0889142", \
"0.0942501, 0.0952457, 0.0972845, 0.0961995, 0.0958773", \
"0.115726, 0.121535, 0.119499, 0.117839, 0.117364", \
"0.146457, 0.145253, 0.151286, 0.145521, 0.144993" \
          );
        }
      }
    }
    pin (DB) {
      direction : "input";
      capacitance : 0.00477071;
      rise_capacitance : 0.00477892;
      fall_capacitance : 0.00476251;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATEB";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.160372, 0.568372", \
"0.486372, 0.861372" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.157555, 0.226555", \
"0.481555, 0.501555" \
          );
        }
      }
      timing () {
        related_pin : "GATEB";
        timing_type : hold_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.147, -0.481", \
"-0.479, -0.817" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.148, -0.169", \
"-0.477, -0.489" \
          );
        }
      }
      internal_power () {
        when : "!GATEB";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000882059, 0.000815753, 0.00240748, 0.011998, 0.0262477");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0137839, 0.0141614, 0.015909, 0.0257421, 0.0400944");
        }
      }
    }
    pin (GATEB) {
      clock : true;
      direction : "input";
      capacitance : 0.00423176;
      rise_capacitance : 0.00422474;
      fall_capacitance : 0.00423877;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00175065, 0.00167917, 0.002681, 0.00908108, 0.0186765");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0105434, 0.0106036, 0.0116455, 0.0180392, 0.0276156");
        }
      }
    }
    latch (IQ,IQN) {
      data_in : "DA";
      enable : "GATEA & GATEB";
    }
  }
  cell (wdx_dupdff_1) {
    area : 99.792;
    cell_leakage_power : 1129.9;
    leakage_power () {
      value : 944.01;
      when : "!DA&!DB&!CLKA&!CLKB&!QA&!QB";
    }
    leakage_power () {
      value : 1147.18;
      when : "!DA&!DB&!CLKA&!CLKB&QA&QB";
    }
    leakage_power () {
      value : 895.046;
      when : "!DA&!DB&CLKA&CLKB&!QA&!QB";
    }
    leakage_power () {
      value : 1218.25;
      when : "!DA&!DB&CLKA&CLKB&QA&QB";
    }
    leakage_power () {
      value : 1393.96;
      when : "DA&DB&!CLKA&!CLKB&!QA&!QB";
    }
    leakage_power () {
      value : 1132.37;
      when : "DA&DB&!CLKA&!CLKB&QA&QB";
    }
    leakage_power () {
      value : 1224.96;
      when : "DA&DB&CLKA&CLKB&!QA&!QB";
    }
    leakage_power () {
      value : 1083.41;
      when : "DA&DB&CLKA&CLKB&QA&QB";
    }
    pin (QA) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLKA";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.34827, 0.413312, 0.529562, 0.845566, 1.17571", \
"0.382467, 0.446322, 0.562759, 0.879613, 1.20903", \
"0.45426, 0.518678, 0.632086, 0.950402, 1.28156", \
"0.590601, 0.655642, 0.769575, 1.08887, 1.41829", \
"0.693806, 0.76005, 0.872782, 1.19231, 1.52259" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0196425, 0.104417, 0.269519, 0.730074, 1.20987", \
"0.0196026, 0.104423, 0.269552, 0.730052, 1.20979", \
"0.0196893, 0.104408, 0.269549, 0.730042, 1.20985", \
"0.019697, 0.104412, 0.269537, 0.729964, 1.20996", \
"0.0196707, 0.104406, 0.269538, 0.730002, 1.20976" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.359293, 0.41508, 0.508306, 0.760107, 1.02276", \
"0.393759, 0.447871, 0.541474, 0.794585, 1.05647", \
"0.468, 0.523637, 0.615817, 0.868553, 1.13119", \
"0.620289, 0.677454, 0.77382, 1.02335, 1.28678", \
"0.755432, 0.813985, 0.909989, 1.15982, 1.42259" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0184403, 0.0811069, 0.20305, 0.544964, 0.90129", \
"0.0183988, 0.0811021, 0.203067, 0.544923, 0.901282", \
"0.0184605, 0.0811061, 0.203042, 0.544987, 0.901265", \
"0.0184549, 0.0811022, 0.203053, 0.544998, 0.901229", \
"0.0184568, 0.0811142, 0.203013, 0.544985, 0.901297" \
          );
        }
      }
      internal_power () {
        related_pin : "CLKA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.104002, 0.104253, 0.105012, 0.104232, 0.104173", \
"0.10292, 0.10371, 0.104608, 0.103874, 0.10354", \
"0.106573, 0.106832, 0.106886, 0.106302, 0.106843", \
"0.116596, 0.119201, 0.117199, 0.116694, 0.116499", \
"0.13182, 0.134375, 0.133194, 0.130064, 0.1298" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.120403, 0.121034, 0.121923, 0.121713, 0.121171", \
"0.119782, 0.120348, 0.121436, 0.121379, 0.120739", \
"0.124759, 0.125449, 0.126352, 0.125838, 0.125386", \
"0.141019, 0.143695, 0.144684, 0.143377, 0.142778", \
"0.166541, 0.167679, 0.170445, 0.167869, 0.16663" \
          );
        }
      }
    }
    pin (DA) {
      direction : "input";
      capacitance : 0.00465711;
      rise_capacitance : 0.0046623;
      fall_capacitance : 0.00465191;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLKA";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.224913, 0.149913", \
"0.554913, 0.470913" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.236564, 0.0615636", \
"0.561564, 0.390564" \
          );
        }
      }
      timing () {
        related_pin : "CLKA";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.174, -0.141", \
"-0.504, -0.461" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.167, -0.027", \
"-0.492, -0.361" \
          );
        }
      }
      internal_power () {
        when : "!CLKA";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0826752, 0.0845756, 0.0999797, 0.169073, 0.256917");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.121314, 0.12521, 0.148453, 0.256307, 0.393115");
        }
      }
      internal_power () {
        when : "CLKA";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0010313, 0.00100453, 0.00260394, 0.0121878, 0.0263916");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0135736, 0.0138883, 0.0157637, 0.0255725, 0.0399772");
        }
      }
    }
    pin (CLKA) {
      clock : true;
      direction : "input";
      capacitance : 0.0032219;
      rise_capacitance : 0.00321955;
      fall_capacitance : 0.00322659;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0180502, 0.0173434, 0.0183297, 0.0247712, 0.0352849");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0279132, 0.0273457, 0.0283312, 0.034942, 0.0455965");
        }
      }
    }
    pin (QB) {
      direction : "output";
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "CLKB";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.324907, 0.390018, 0.506289, 0.822148, 1.15212", \
"0.359079, 0.423019, 0.539522, 0.856079, 1.18531", \
"0.431045, 0.495435, 0.608918, 0.926742, 1.25804", \
"0.565924, 0.632323, 0.746259, 1.06494, 1.39443", \
"0.669662, 0.736737, 0.849418, 1.16847, 1.49869" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0188101, 0.104252, 0.269473, 0.730239, 1.20975", \
"0.0187463, 0.104249, 0.269487, 0.7302, 1.20979", \
"0.0188789, 0.104264, 0.269479, 0.730101, 1.20982", \
"0.0189429, 0.104252, 0.269541, 0.729912, 1.20982", \
"0.0188614, 0.104242, 0.269498, 0.730017, 1.20959" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.337946, 0.393678, 0.486839, 0.739218, 1.00054", \
"0.37205, 0.426487, 0.520031, 0.773501, 1.03429", \
"0.446634, 0.502266, 0.594361, 0.847389, 1.10928", \
"0.598431, 0.656144, 0.752458, 1.00188, 1.26557", \
"0.733501, 0.792686, 0.888636, 1.13785, 1.40173" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0178669, 0.080956, 0.202999, 0.54497, 0.901219", \
"0.0178179, 0.0809511, 0.203012, 0.544968, 0.901227", \
"0.0179036, 0.0809568, 0.203004, 0.544918, 0.901242", \
"0.0178933, 0.0809398, 0.202999, 0.544893, 0.901219", \
"0.0178944, 0.0809456, 0.20302, 0.544926, 0.901116" \
          );
        }
      }
      internal_power () {
        related_pin : "CLKB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.104002, 0.104347, 0.105083, 0.104309, 0.104259", \
"0.10292, 0.103815, 0.104686, 0.103986, 0.103622", \
"0.106573, 0.106924, 0.106957, 0.106492, 0.106902", \
"0.116596, 0.119063, 0.117296, 0.116952, 0.116559", \
"0.13182, 0.134384, 0.133306, 0.13028, 0.129894" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.120403, 0.121034, 0.121923, 0.121713, 0.121171", \
"0.119782, 0.120348, 0.121436, 0.121379, 0.120739", \
"0.124759, 0.125449, 0.126352, 0.125838, 0.125386", \
"0.141019, 0.143695, 0.144684, 0.143377, 0.142778", \
"0.166541, 0.167679, 0.170445, 0.167869, 0.16663" \
          );
        }
      }
    }
    pin (DB) {
      direction : "input";
      capacitance : 0.0046573;
      rise_capacitance : 0.00466229;
      fall_capacitance : 0.00465231;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.226913, 0.149913", \
"0.556913, 0.471913" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.238564, 0.0625636", \
"0.563564, 0.391564" \
          );
        }
      }
      timing () {
        related_pin : "CLKB";
        timing_type : hold_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.174, -0.141", \
"-0.504, -0.461" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.167, -0.027", \
"-0.492, -0.361" \
          );
        }
      }
      internal_power () {
        when : "!CLKB";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0826752, 0.0845756, 0.0999797, 0.169073, 0.256917");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.121314, 0.12521, 0.148453, 0.256307, 0.393115");
        }
      }
      internal_power () {
        when : "CLKB";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0010313, 0.00100453, 0.00260394, 0.0121878, 0.0263916");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0135736, 0.0138883, 0.0157637, 0.0255725, 0.0399772");
        }
      }
    }
    pin (CLKB) {
      clock : true;
      direction : "input";
      capacitance : 0.0032219;
      rise_capacitance : 0.00321956;
      fall_capacitance : 0.00322657;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0180502, 0.0173434, 0.0183297, 0.0247712, 0.0352849");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0279132, 0.0273457, 0.0283312, 0.034942, 0.0455965");
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLKA & CLKB";
      next_state : "DA";
    }
  }
}
