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
    area : 54.432;
    cell_leakage_power : 372.938;
    leakage_power () {
      value : 337.194;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 466.799;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 367.053;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 480.251;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 278.236;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 308.094;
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
"0.239563, 0.328056, 0.469882, 0.861686, 1.27031", \
"0.283102, 0.369291, 0.511075, 0.903459, 1.31194", \
"0.426798, 0.511816, 0.653109, 1.04592, 1.45508", \
"1.01374, 1.09883, 1.23947, 1.63208, 2.04031", \
"1.74994, 1.8338, 1.97593, 2.36771, 2.7757" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.033498, 0.127148, 0.330639, 0.900505, 1.49409", \
"0.0334321, 0.127146, 0.330647, 0.900487, 1.49415", \
"0.0334628, 0.127156, 0.330668, 0.900504, 1.49412", \
"0.033574, 0.127175, 0.330633, 0.900492, 1.49424", \
"0.0339708, 0.127248, 0.330694, 0.900518, 1.49414" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"1.1036, 1.1724, 1.25992, 1.50715, 1.78404", \
"1.15893, 1.21654, 1.30446, 1.55352, 1.83059", \
"1.31894, 1.37649, 1.46472, 1.71652, 1.99372", \
"2.02677, 2.06893, 2.16374, 2.42934, 2.71066", \
"2.95663, 3.04499, 3.13822, 3.4181, 3.6901" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0251086, 0.0807687, 0.200424, 0.541938, 0.898182", \
"0.0248353, 0.0807676, 0.200435, 0.541932, 0.898203", \
"0.0248393, 0.0807787, 0.200428, 0.541972, 0.898161", \
"0.0248394, 0.0807663, 0.200427, 0.541963, 0.89817", \
"0.0250287, 0.0807688, 0.200437, 0.541946, 0.898219" \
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
"0.158204, 0.244255, 0.385733, 0.778861, 1.18814", \
"0.197548, 0.282958, 0.424693, 0.81789, 1.22707", \
"0.310294, 0.395053, 0.536617, 0.929831, 1.3388", \
"0.578675, 0.675693, 0.815665, 1.20758, 1.61552", \
"0.790457, 0.890312, 1.04092, 1.42576, 1.8337" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0318785, 0.127009, 0.330647, 0.900478, 1.49409", \
"0.0319281, 0.127023, 0.330638, 0.900488, 1.4941", \
"0.0300085, 0.126926, 0.330647, 0.900527, 1.49414", \
"0.0301583, 0.127038, 0.330941, 0.900727, 1.49419", \
"0.0307504, 0.127253, 0.330962, 0.900922, 1.49451" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.231131, 0.294404, 0.387267, 0.639043, 0.900896", \
"0.265641, 0.328163, 0.419996, 0.671742, 0.93399", \
"0.357996, 0.421191, 0.51387, 0.765448, 1.02769", \
"0.592158, 0.661357, 0.756948, 1.00574, 1.26884", \
"0.775662, 0.848628, 0.944368, 1.1958, 1.45759" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0244556, 0.0806508, 0.200408, 0.541947, 0.898175", \
"0.0243166, 0.0806349, 0.200405, 0.541977, 0.898177", \
"0.0239865, 0.0805935, 0.200398, 0.54197, 0.898188", \
"0.0237621, 0.0803767, 0.200212, 0.541628, 0.897999", \
"0.0261016, 0.080662, 0.200334, 0.54172, 0.897738" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0547761, 0.0554847, 0.0551521, 0.0544109, 0.0539835", \
"0.0569694, 0.0573369, 0.056807, 0.0561832, 0.0558584", \
"0.0690672, 0.0690359, 0.0686252, 0.0679188, 0.0676799", \
"0.127191, 0.127148, 0.126634, 0.125817, 0.125024", \
"0.19796, 0.197739, 0.197943, 0.196448, 0.195872" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.252795, 0.2543, 0.253404, 0.252277, 0.255656", \
"0.257773, 0.256853, 0.256056, 0.255311, 0.258777", \
"0.271572, 0.270717, 0.270078, 0.270313, 0.274001", \
"0.343021, 0.338536, 0.339453, 0.342831, 0.34745", \
"0.437106, 0.44158, 0.442107, 0.448883, 0.45126" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0390113, 0.039303, 0.0389876, 0.0385119, 0.0382621", \
"0.0426952, 0.0428001, 0.0424112, 0.0420435, 0.0418683", \
"0.0574184, 0.0577633, 0.057313, 0.0567124, 0.0564777", \
"0.0947476, 0.0975382, 0.0972747, 0.0958935, 0.0954068", \
"0.13353, 0.136991, 0.136499, 0.133835, 0.133079" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0508799, 0.0513241, 0.0518406, 0.0517326, 0.0515062", \
"0.0535058, 0.0539872, 0.0541856, 0.0539089, 0.0538405", \
"0.0655936, 0.0661697, 0.0667872, 0.0662694, 0.0661359", \
"0.0996723, 0.101527, 0.102658, 0.102162, 0.101949", \
"0.133839, 0.135778, 0.136881, 0.135675, 0.134749" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00289312;
      rise_capacitance : 0.00289007;
      fall_capacitance : 0.00289616;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.215044, 0.635044", \
"0.592044, 0.951044" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"1.04046, 0.712456", \
"1.47546, 1.18346" \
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
"-0.191, -0.39", \
"-0.573, -0.77" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-1.011, -0.705", \
"-1.435, -1.146" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00885586, 0.00855736, 0.00901354, 0.0119138, 0.0166142");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0124468, 0.0122288, 0.0126501, 0.0156584, 0.0204182");
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.0064857;
      rise_capacitance : 0.00647396;
      fall_capacitance : 0.00649744;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0021921, 0.00214755, 0.002531, 0.00553645, 0.0101236");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00663165, 0.00658806, 0.00704722, 0.010048, 0.0146382");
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
"0.152684, 0.557684", \
"0.477684, 0.862684" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.154559, 0.211559", \
"0.470559, 0.499559" \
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
"-0.144, -0.478", \
"-0.472, -0.817" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.144, -0.166", \
"-0.465, -0.488" \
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
"0.156684, 0.562684", \
"0.481684, 0.864684" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.153559, 0.215559", \
"0.470559, 0.502559" \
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
"-0.144, -0.478", \
"-0.472, -0.817" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.144, -0.166", \
"-0.465, -0.488" \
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
"0.2186, 0.1486", \
"0.5446, 0.4716" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.226115, 0.0571155", \
"0.543115, 0.383115" \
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
"-0.17, -0.14", \
"-0.497, -0.463" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.163, -0.025", \
"-0.487, -0.356" \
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
"0.2216, 0.1486", \
"0.5466, 0.4716" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.228115, 0.0581155", \
"0.546115, 0.385115" \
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
"-0.17, -0.14", \
"-0.497, -0.463" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.163, -0.025", \
"-0.487, -0.356" \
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
