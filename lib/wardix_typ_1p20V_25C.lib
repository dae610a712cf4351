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
"0.242036, 0.307128, 0.424482, 0.740698, 1.07015", \
"0.282017, 0.346536, 0.462554, 0.779487, 1.10924", \
"0.40915, 0.473659, 0.589886, 0.90726, 1.23736", \
"0.871812, 0.941336, 1.06474, 1.38099, 1.7098", \
"1.44961, 1.52015, 1.64585, 1.96224, 2.29036" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0185445, 0.104467, 0.269715, 0.730103, 1.20969", \
"0.018498, 0.104464, 0.269715, 0.730108, 1.20972", \
"0.0184759, 0.104464, 0.269708, 0.7301, 1.2097", \
"0.0185153, 0.104465, 0.26971, 0.730103, 1.20976", \
"0.0187919, 0.104469, 0.269694, 0.730074, 1.20967" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.263922, 0.320512, 0.414986, 0.667436, 0.929507", \
"0.303288, 0.357364, 0.452426, 0.7041, 0.966409", \
"0.4265, 0.481939, 0.576442, 0.828078, 1.09072", \
"0.897988, 0.956105, 1.05786, 1.31092, 1.57222", \
"1.48055, 1.54657, 1.64929, 1.90588, 2.16708" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0180642, 0.081287, 0.203382, 0.54525, 0.901366", \
"0.0180298, 0.0812845, 0.203382, 0.545239, 0.901376", \
"0.0180199, 0.0812837, 0.203371, 0.545249, 0.901402", \
"0.0181693, 0.0812838, 0.203377, 0.545274, 0.901421", \
"0.0181606, 0.081296, 0.203353, 0.545202, 0.901416" \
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
"0.221478, 0.28667, 0.402677, 0.719397, 1.04903", \
"0.261994, 0.326485, 0.442099, 0.759388, 1.08911", \
"0.389561, 0.453468, 0.571716, 0.888639, 1.21763", \
"0.874324, 0.937865, 1.06497, 1.38222, 1.71089", \
"1.45553, 1.53789, 1.66715, 1.9849, 2.31258" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0185423, 0.104462, 0.269715, 0.730087, 1.2097", \
"0.0184957, 0.104467, 0.269721, 0.730111, 1.2097", \
"0.0184805, 0.104461, 0.26971, 0.730123, 1.20971", \
"0.0184989, 0.104455, 0.269699, 0.73011, 1.20971", \
"0.018679, 0.104466, 0.269691, 0.730097, 1.20968" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.263357, 0.319818, 0.414097, 0.666171, 0.928163", \
"0.299573, 0.353529, 0.448154, 0.70025, 0.962883", \
"0.359946, 0.414886, 0.510668, 0.761903, 1.02428", \
"0.477211, 0.534703, 0.631398, 0.879269, 1.14196", \
"0.57995, 0.631647, 0.735555, 0.982501, 1.24588" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.018065, 0.081283, 0.203382, 0.545258, 0.901363", \
"0.0180315, 0.0812833, 0.203376, 0.545251, 0.901386", \
"0.0180284, 0.0812843, 0.20337, 0.545255, 0.901381", \
"0.0180714, 0.0812735, 0.20335, 0.54525, 0.901394", \
"0.0180736, 0.0812741, 0.203352, 0.545207, 0.901386" \
          );
        }
      }
      internal_power () {
        related_pin : "DA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.059698, 0.0597235, 0.06064, 0.0599459, 0.0593402", \
"0.0625826, 0.062499, 0.0633249, 0.0624086, 0.062051", \
"0.079549, 0.0793824, 0.0804318, 0.0795801, 0.0792778", \
"0.146422, 0.148587, 0.150561, 0.149854, 0.148845", \
"0.235227, 0.238034, 0.237547, 0.236245, 0.235332" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.097701, 0.0983072, 0.0996834, 0.0997111, 0.0991796", \
"0.103565, 0.103354, 0.105199, 0.104411, 0.104207", \
"0.129049, 0.129412, 0.130933, 0.130332, 0.130093", \
"0.233509, 0.234587, 0.238568, 0.238907, 0.2386", \
"0.355301, 0.358927, 0.371205, 0.372839, 0.372449" \
          );
        }
      }
      internal_power () {
        related_pin : "GATEA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0594567, 0.0595076, 0.0601296, 0.0595716, 0.0589474", \
"0.0630611, 0.0629908, 0.0635133, 0.0628819, 0.0623859", \
"0.0836659, 0.0833438, 0.0850761, 0.0840138, 0.0832908", \
"0.181024, 0.181538, 0.184457, 0.184515, 0.182977", \
"0.30939, 0.316045, 0.316851, 0.316393, 0.315785" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0849018, 0.0855104, 0.086765, 0.0865928, 0.0861154", \
"0.0879439, 0.0877271, 0.0891907, 0.0887, 0.0885272", \
"0.0943031, 0.0945319, 0.0968348, 0.0957115, 0.0953822", \
"0.115812, 0.120807, 0.119234, 0.11732, 0.116949", \
"0.146524, 0.143667, 0.150992, 0.145073, 0.144616" \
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
"0.477684, 0.861684" \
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
"0.237797, 0.303092, 0.420344, 0.736221, 1.06565", \
"0.277877, 0.342367, 0.458388, 0.775367, 1.10495", \
"0.40483, 0.46934, 0.585541, 0.902507, 1.23258", \
"0.869683, 0.938498, 1.06115, 1.37746, 1.70594", \
"1.44615, 1.51197, 1.64283, 1.95921, 2.28696" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0181625, 0.104394, 0.269708, 0.730107, 1.20968", \
"0.018114, 0.1044, 0.269705, 0.73011, 1.20968", \
"0.0180849, 0.104395, 0.269693, 0.730096, 1.2097", \
"0.0181603, 0.104394, 0.269712, 0.730102, 1.20974", \
"0.0184167, 0.104407, 0.269665, 0.730067, 1.2097" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.253911, 0.310785, 0.405328, 0.657854, 0.919443", \
"0.293506, 0.347869, 0.442566, 0.694095, 0.956349", \
"0.416292, 0.472348, 0.566241, 0.817732, 1.08065", \
"0.886807, 0.945322, 1.04798, 1.30077, 1.56215", \
"1.45534, 1.54334, 1.63925, 1.89555, 2.15669" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0175537, 0.0811471, 0.203359, 0.545242, 0.901354", \
"0.0175042, 0.0811454, 0.20335, 0.545243, 0.901382", \
"0.0174879, 0.0811443, 0.203354, 0.545227, 0.901383", \
"0.0176722, 0.0811371, 0.203346, 0.545266, 0.901403", \
"0.0176189, 0.0811455, 0.203337, 0.545192, 0.901379" \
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
"0.217463, 0.282751, 0.398757, 0.715595, 1.04501", \
"0.257963, 0.322398, 0.437993, 0.755106, 1.08483", \
"0.385135, 0.448925, 0.567258, 0.88388, 1.21302", \
"0.872543, 0.93537, 1.06204, 1.37892, 1.70749", \
"1.45295, 1.53309, 1.66494, 1.98246, 2.30998" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0181646, 0.104395, 0.269702, 0.730091, 1.2097", \
"0.0181144, 0.104395, 0.269699, 0.730091, 1.20969", \
"0.018084, 0.104394, 0.269696, 0.73013, 1.20971", \
"0.0181691, 0.104396, 0.269694, 0.730099, 1.20975", \
"0.0183378, 0.104403, 0.269665, 0.730085, 1.2097" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.253324, 0.31022, 0.404302, 0.656366, 0.918175", \
"0.289827, 0.343878, 0.438229, 0.690014, 0.952526", \
"0.350057, 0.405541, 0.500849, 0.751959, 1.0143", \
"0.466589, 0.525534, 0.620525, 0.869317, 1.13182", \
"0.569163, 0.630303, 0.725407, 0.972456, 1.23556" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0175532, 0.0811466, 0.203354, 0.545241, 0.90136", \
"0.0175085, 0.0811457, 0.203362, 0.545248, 0.901372", \
"0.0175119, 0.0811461, 0.203349, 0.545252, 0.901366", \
"0.0175658, 0.0811379, 0.203336, 0.545232, 0.90137", \
"0.0176019, 0.0811377, 0.203332, 0.545203, 0.901401" \
          );
        }
      }
      internal_power () {
        related_pin : "DB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0596679, 0.0596908, 0.0606758, 0.0598006, 0.0592566", \
"0.0625466, 0.0624213, 0.0633046, 0.0624365, 0.0621339", \
"0.0795369, 0.0793045, 0.0804268, 0.0794801, 0.0792259", \
"0.146781, 0.148825, 0.150558, 0.149874, 0.148788", \
"0.235243, 0.236815, 0.237503, 0.236223, 0.235334" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0976125, 0.0983575, 0.099798, 0.0997521, 0.099118", \
"0.103506, 0.103525, 0.105227, 0.104396, 0.104091", \
"0.128926, 0.12962, 0.130909, 0.130248, 0.13006", \
"0.233283, 0.234326, 0.238697, 0.238956, 0.23872", \
"0.350399, 0.361399, 0.37128, 0.372815, 0.372432" \
          );
        }
      }
      internal_power () {
        related_pin : "GATEB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0594319, 0.0594705, 0.0601218, 0.0595626, 0.0589065", \
"0.0630617, 0.0629255, 0.0634705, 0.0628911, 0.0624023", \
"0.0836714, 0.0832714, 0.085032, 0.0839606, 0.0833306", \
"0.181282, 0.181754, 0.184484, 0.184428, 0.182905", \
"0.309492, 0.314678, 0.316797, 0.316349, 0.315801" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.084813, 0.0856389, 0.086831, 0.08661, 0.0861185", \
"0.0878909, 0.0878524, 0.0892073, 0.0886636, 0.0884135", \
"0.094145, 0.0948135, 0.0968273, 0.0957128, 0.095303", \
"0.115759, 0.121095, 0.119005, 0.117347, 0.116895", \
"0.146876, 0.147066, 0.150974, 0.145036, 0.144509" \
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
"0.156401, 0.562401", \
"0.480401, 0.864401" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.153496, 0.214496", \
"0.468496, 0.503496" \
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
"0.348271, 0.413344, 0.529732, 0.845988, 1.17584", \
"0.382364, 0.446267, 0.56284, 0.879943, 1.20912", \
"0.454317, 0.518638, 0.632993, 0.95114, 1.28178", \
"0.590542, 0.65515, 0.770267, 1.08777, 1.41855", \
"0.693801, 0.759257, 0.873628, 1.191, 1.52315" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0196809, 0.104415, 0.269525, 0.730191, 1.20973", \
"0.0196459, 0.104427, 0.269514, 0.730175, 1.20978", \
"0.0196911, 0.10441, 0.269539, 0.730139, 1.20982", \
"0.019731, 0.104399, 0.269568, 0.729932, 1.20976", \
"0.0196911, 0.104423, 0.269529, 0.730014, 1.20958" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.359414, 0.414892, 0.507974, 0.76037, 1.02262", \
"0.393616, 0.447591, 0.541084, 0.794196, 1.05575", \
"0.468217, 0.523137, 0.615459, 0.868352, 1.1319", \
"0.620474, 0.677197, 0.773443, 1.02284, 1.28726", \
"0.755641, 0.812987, 0.909344, 1.15939, 1.42304" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0184584, 0.0811178, 0.20302, 0.544981, 0.901194", \
"0.0184348, 0.0811151, 0.203029, 0.544929, 0.901226", \
"0.0184814, 0.0811051, 0.203044, 0.544938, 0.901199", \
"0.0184984, 0.0811172, 0.203022, 0.544931, 0.901222", \
"0.0185008, 0.0811205, 0.20306, 0.544958, 0.901097" \
          );
        }
      }
      internal_power () {
        related_pin : "CLKA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.104051, 0.103898, 0.104695, 0.103903, 0.103361", \
"0.102967, 0.10332, 0.104209, 0.103409, 0.102816", \
"0.106545, 0.106438, 0.106826, 0.106079, 0.106083", \
"0.116618, 0.118603, 0.117074, 0.116044, 0.11581", \
"0.131834, 0.132935, 0.132782, 0.129482, 0.129465" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.120463, 0.120575, 0.121339, 0.121213, 0.120854", \
"0.119852, 0.119858, 0.120833, 0.120724, 0.120191", \
"0.124804, 0.124868, 0.125755, 0.125271, 0.125439", \
"0.141163, 0.143219, 0.144068, 0.143027, 0.142693", \
"0.166691, 0.166928, 0.169683, 0.167908, 0.166458" \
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
"0.324905, 0.390274, 0.506186, 0.821997, 1.15197", \
"0.359175, 0.423235, 0.539503, 0.856002, 1.18519", \
"0.430851, 0.495392, 0.608796, 0.926731, 1.25792", \
"0.5659, 0.632271, 0.746071, 1.06493, 1.39425", \
"0.669478, 0.736237, 0.849907, 1.16856, 1.49838" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0188169, 0.10425, 0.269477, 0.730108, 1.20981", \
"0.0187397, 0.104257, 0.269478, 0.730184, 1.20983", \
"0.0188824, 0.104261, 0.269487, 0.730084, 1.20982", \
"0.0189474, 0.104248, 0.269541, 0.729924, 1.20978", \
"0.0188734, 0.10426, 0.269492, 0.730013, 1.20957" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.337946, 0.393881, 0.486977, 0.739221, 1.00047", \
"0.372145, 0.426721, 0.519962, 0.773216, 1.03396", \
"0.446881, 0.502574, 0.594445, 0.84716, 1.10942", \
"0.598223, 0.656905, 0.751975, 1.00188, 1.26535", \
"0.731338, 0.792565, 0.888158, 1.13783, 1.40143" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0178669, 0.0809544, 0.202998, 0.544942, 0.901221", \
"0.0178173, 0.0809497, 0.203001, 0.544979, 0.901219", \
"0.0179074, 0.0809555, 0.203002, 0.544917, 0.901223", \
"0.0179303, 0.0809379, 0.202995, 0.544902, 0.901216", \
"0.0179041, 0.0809556, 0.203006, 0.544947, 0.90126" \
          );
        }
      }
      internal_power () {
        related_pin : "CLKB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.103926, 0.103869, 0.104544, 0.10358, 0.103329", \
"0.102006, 0.103252, 0.104134, 0.103207, 0.102781", \
"0.106319, 0.106275, 0.10641, 0.105684, 0.106091", \
"0.11651, 0.118739, 0.116706, 0.116142, 0.115636", \
"0.131765, 0.134004, 0.13257, 0.129713, 0.129129" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.120362, 0.120711, 0.121545, 0.121308, 0.120776", \
"0.119416, 0.119967, 0.120978, 0.120876, 0.120294", \
"0.124764, 0.125135, 0.125971, 0.12533, 0.12509", \
"0.141035, 0.143606, 0.14391, 0.142968, 0.14238", \
"0.165527, 0.167166, 0.169523, 0.167507, 0.166191" \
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
