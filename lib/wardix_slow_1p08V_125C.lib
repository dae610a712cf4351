/* wardix_slow_1p08V_125C: written by python -m wardix.characterise from the netlists of signoff extract */
library (wardix_slow_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (wardix_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : wardix_slow_1p08V_125C;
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
    cell_leakage_power : 2230.52;
    leakage_power () {
      value : 1933.24;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 2654.64;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 2235.9;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 2903.12;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 1676.79;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 1979.44;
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
"0.403006, 0.537992, 0.7606, 1.37407, 2.01265", \
"0.444212, 0.57828, 0.800597, 1.41444, 2.05313", \
"0.584633, 0.719796, 0.940896, 1.55538, 2.19444", \
"1.20062, 1.33366, 1.55383, 2.16866, 2.80873", \
"2.00185, 2.1342, 2.35469, 2.96853, 3.60756" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0533494, 0.197083, 0.511542, 1.39177, 2.3087", \
"0.0531663, 0.197086, 0.511556, 1.39177, 2.30869", \
"0.0530874, 0.197089, 0.511574, 1.39177, 2.30864", \
"0.0532508, 0.197087, 0.51159, 1.3918, 2.30876", \
"0.053289, 0.197102, 0.511584, 1.39179, 2.3088" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.933178, 1.03473, 1.18297, 1.62174, 2.05999", \
"0.982875, 1.07648, 1.22466, 1.66492, 2.10236", \
"1.13518, 1.22969, 1.38057, 1.8171, 2.25631", \
"1.82099, 1.91019, 2.06885, 2.50137, 2.93988", \
"2.78032, 2.86412, 3.02562, 3.45193, 3.89005" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0405237, 0.132789, 0.332296, 0.899052, 1.48996", \
"0.0399646, 0.132772, 0.332307, 0.899094, 1.48997", \
"0.0399453, 0.132779, 0.332297, 0.899082, 1.48992", \
"0.0399582, 0.132771, 0.332298, 0.899065, 1.48991", \
"0.0399574, 0.132761, 0.332299, 0.899068, 1.49003" \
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
"0.258844, 0.393149, 0.614468, 1.22952, 1.86981", \
"0.298014, 0.431608, 0.65316, 1.26814, 1.90851", \
"0.417511, 0.550086, 0.772052, 1.38736, 2.0281", \
"0.767407, 0.908397, 1.12545, 1.74098, 2.37961", \
"1.02728, 1.17538, 1.39639, 2.00802, 2.64636" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0505784, 0.196875, 0.511595, 1.39175, 2.30874", \
"0.0506741, 0.19688, 0.511588, 1.39175, 2.30868", \
"0.0501855, 0.196878, 0.511554, 1.39176, 2.30864", \
"0.0472272, 0.196857, 0.511805, 1.39182, 2.30864", \
"0.046974, 0.197172, 0.512103, 1.39226, 2.30897" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.338021, 0.438464, 0.592971, 1.01394, 1.45322", \
"0.374627, 0.475015, 0.628085, 1.0501, 1.48939", \
"0.482716, 0.582794, 0.734946, 1.15824, 1.59748", \
"0.77616, 0.884363, 1.04113, 1.45777, 1.89618", \
"1.00111, 1.11381, 1.27414, 1.68341, 2.1236" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0388406, 0.132528, 0.332289, 0.899081, 1.48994", \
"0.0387014, 0.132531, 0.332288, 0.89905, 1.48992", \
"0.0386678, 0.132511, 0.332273, 0.899113, 1.48992", \
"0.037514, 0.132101, 0.331979, 0.89905, 1.48995", \
"0.0413502, 0.13255, 0.332041, 0.898376, 1.48946" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0448827, 0.0451063, 0.0450002, 0.0445765, 0.0442209", \
"0.0454875, 0.0457335, 0.0454642, 0.0451093, 0.0447947", \
"0.0500364, 0.0504278, 0.0502188, 0.0496961, 0.0494881", \
"0.0784594, 0.078505, 0.0781288, 0.0777278, 0.077427", \
"0.11558, 0.115583, 0.115395, 0.114721, 0.114285" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.103659, 0.103787, 0.103334, 0.10528, 0.105134", \
"0.105255, 0.104676, 0.104137, 0.106297, 0.105961", \
"0.110786, 0.110273, 0.110191, 0.112218, 0.111783", \
"0.142446, 0.141287, 0.142124, 0.143515, 0.143473", \
"0.190264, 0.188439, 0.189614, 0.190251, 0.190132" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0308701, 0.0311346, 0.0309343, 0.0307075, 0.0305224", \
"0.0320019, 0.0322763, 0.0320264, 0.0317836, 0.0316691", \
"0.0387662, 0.0389347, 0.0387289, 0.0385147, 0.0384343", \
"0.0589596, 0.0601336, 0.0596212, 0.0590143, 0.0586644", \
"0.0773546, 0.0792069, 0.077588, 0.0764619, 0.0760379" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0366346, 0.0368174, 0.037198, 0.0370787, 0.0369382", \
"0.0374534, 0.0377492, 0.038016, 0.0379271, 0.037838", \
"0.0434143, 0.043674, 0.0438049, 0.0437326, 0.0436738", \
"0.0609446, 0.0620347, 0.0628117, 0.0621141, 0.0618851", \
"0.0770857, 0.0783703, 0.0777876, 0.0766768, 0.0765642" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00278038;
      rise_capacitance : 0.00277773;
      fall_capacitance : 0.00278303;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.356439, 0.750439", \
"0.734439, 1.08744" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.847595, 1.09759", \
"1.26359, 1.41859" \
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
"-0.313, -0.515", \
"-0.7, -0.903" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.812, -0.824", \
"-1.224, -1.234" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00739514, 0.00722015, 0.00725484, 0.00823634, 0.00995815");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0101941, 0.0100151, 0.010022, 0.0109876, 0.0126871");
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.00630241;
      rise_capacitance : 0.00629121;
      fall_capacitance : 0.00631361;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00188593, 0.00168273, 0.00182916, 0.002931, 0.00470248");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00537952, 0.00522368, 0.00534008, 0.00635683, 0.00805011");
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
    cell_leakage_power : 3886.04;
    leakage_power () {
      value : 2194.07;
      when : "!DA&!DB&!GATEA&!GATEB&!QA&!QB";
    }
    leakage_power () {
      value : 3803.27;
      when : "!DA&!DB&!GATEA&!GATEB&QA&QB";
    }
    leakage_power () {
      value : 2809.38;
      when : "!DA&!DB&GATEA&GATEB&!QA&!QB";
    }
    leakage_power () {
      value : 5541;
      when : "DA&DB&!GATEA&!GATEB&!QA&!QB";
    }
    leakage_power () {
      value : 4186.82;
      when : "DA&DB&!GATEA&!GATEB&QA&QB";
    }
    leakage_power () {
      value : 4781.67;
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
"0.426487, 0.526336, 0.711763, 1.20754, 1.72227", \
"0.465368, 0.563796, 0.748865, 1.24533, 1.76052", \
"0.595692, 0.695884, 0.878476, 1.37595, 1.8916", \
"1.13964, 1.23791, 1.43003, 1.92525, 2.44128", \
"1.81713, 1.9237, 2.11984, 2.61517, 3.13045" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0291998, 0.162234, 0.417667, 1.12918, 1.87044", \
"0.0292372, 0.162234, 0.417658, 1.12918, 1.87048", \
"0.0292135, 0.162239, 0.417673, 1.1292, 1.87049", \
"0.0291988, 0.162245, 0.417672, 1.12923, 1.87051", \
"0.0292412, 0.162225, 0.417666, 1.12924, 1.87052" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.416259, 0.505594, 0.663671, 1.08584, 1.52274", \
"0.453839, 0.541765, 0.700263, 1.12221, 1.55917", \
"0.574664, 0.665025, 0.821986, 1.24288, 1.68102", \
"1.07123, 1.16343, 1.32948, 1.7508, 2.18934", \
"1.68335, 1.78571, 1.95284, 2.37653, 2.81338" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0289799, 0.134227, 0.337102, 0.904151, 1.49493", \
"0.0289862, 0.134229, 0.337107, 0.904158, 1.49492", \
"0.0289993, 0.134229, 0.337122, 0.904168, 1.49491", \
"0.0289786, 0.134231, 0.337116, 0.904136, 1.49499", \
"0.0290218, 0.134224, 0.337075, 0.904189, 1.495" \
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
"0.39425, 0.494584, 0.677812, 1.17312, 1.68902", \
"0.432479, 0.532331, 0.714795, 1.21113, 1.72688", \
"0.558942, 0.659309, 0.84142, 1.3385, 1.85511", \
"1.12479, 1.21929, 1.4128, 1.90958, 2.4252", \
"1.83963, 1.93451, 2.1337, 2.63087, 3.14563" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0292503, 0.162235, 0.417656, 1.12918, 1.87047", \
"0.0292335, 0.162234, 0.41766, 1.12918, 1.87045", \
"0.0292335, 0.162236, 0.417681, 1.12922, 1.87049", \
"0.0291984, 0.16224, 0.417668, 1.12921, 1.87052", \
"0.0292154, 0.162224, 0.417637, 1.12922, 1.87063" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.416049, 0.505622, 0.662899, 1.08465, 1.52201", \
"0.453102, 0.541636, 0.699307, 1.12131, 1.55893", \
"0.538436, 0.628144, 0.784466, 1.20559, 1.6453", \
"0.697826, 0.791089, 0.953016, 1.37076, 1.80993", \
"0.835842, 0.930381, 1.09263, 1.5086, 1.94864" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0289813, 0.134228, 0.337101, 0.904149, 1.49495", \
"0.0289873, 0.134227, 0.337102, 0.904152, 1.49495", \
"0.0290257, 0.134229, 0.337101, 0.904175, 1.49491", \
"0.0290322, 0.13421, 0.3371, 0.904162, 1.49491", \
"0.0290704, 0.13421, 0.337087, 0.904167, 1.49497" \
          );
        }
      }
      internal_power () {
        related_pin : "DA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0541182, 0.0538849, 0.054974, 0.0544446, 0.0538297", \
"0.0547085, 0.0544248, 0.0554727, 0.0548709, 0.0543231", \
"0.0618735, 0.0617419, 0.0626316, 0.0620007, 0.0615779", \
"0.100479, 0.100326, 0.102193, 0.101708, 0.101008", \
"0.148971, 0.15099, 0.152559, 0.151963, 0.15137" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0770718, 0.0768985, 0.0780867, 0.0780053, 0.0774198", \
"0.0786262, 0.0782892, 0.0796178, 0.0793697, 0.0788805", \
"0.08892, 0.0890128, 0.0901298, 0.089544, 0.0891752", \
"0.138565, 0.139049, 0.141807, 0.141809, 0.141267", \
"0.200782, 0.20307, 0.205784, 0.206104, 0.205814" \
          );
        }
      }
      internal_power () {
        related_pin : "GATEA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0539909, 0.0538114, 0.0545544, 0.0540441, 0.0534647", \
"0.0546551, 0.0544864, 0.055065, 0.0546311, 0.0541274", \
"0.0628004, 0.0626872, 0.0635489, 0.0628684, 0.0625112", \
"0.116211, 0.11557, 0.117608, 0.117465, 0.116553", \
"0.191088, 0.191136, 0.193504, 0.193201, 0.192705" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0672099, 0.0671542, 0.0681837, 0.0680109, 0.0674962", \
"0.0679463, 0.0677047, 0.0688792, 0.0686178, 0.0681895", \
"0.0716858, 0.0717063, 0.0727441, 0.0721291, 0.0720759", \
"0.0806714, 0.0813227, 0.0836567, 0.0825183, 0.0821546", \
"0.0964803, 0.0973148, 0.0966252, 0.0953541, 0.0950277" \
          );
        }
      }
    }
    pin (DA) {
      direction : "input";
      capacitance : 0.004604;
      rise_capacitance : 0.00461187;
      fall_capacitance : 0.00459612;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATEA";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.274942, 0.661942", \
"0.622942, 1.00294" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.238297, 0.259297", \
"0.557297, 0.557297" \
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
"-0.259, -0.615", \
"-0.612, -0.97" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.22, -0.222", \
"-0.546, -0.541" \
          );
        }
      }
      internal_power () {
        when : "!GATEA";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00132727, 0.000812707, 0.00132544, 0.00474802, 0.010115");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0111069, 0.0110982, 0.0115324, 0.0148965, 0.0202852");
        }
      }
    }
    pin (GATEA) {
      clock : true;
      direction : "input";
      capacitance : 0.00407987;
      rise_capacitance : 0.0040743;
      fall_capacitance : 0.00408544;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00166897, 0.00135297, 0.00167364, 0.00402318, 0.00776212");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00856458, 0.00831722, 0.00864544, 0.0108629, 0.0144793");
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
"0.421254, 0.521031, 0.706459, 1.20175, 1.7168", \
"0.460215, 0.558535, 0.743615, 1.23983, 1.75454", \
"0.590096, 0.690271, 0.872944, 1.36991, 1.88577", \
"1.13514, 1.23117, 1.42438, 1.9195, 2.43517", \
"1.81463, 1.91758, 2.11517, 2.61026, 3.12477" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0286669, 0.162146, 0.417655, 1.12919, 1.87043", \
"0.0286969, 0.162138, 0.417665, 1.12922, 1.87042", \
"0.0286666, 0.162135, 0.417662, 1.12919, 1.87049", \
"0.0286639, 0.162136, 0.41766, 1.12926, 1.87051", \
"0.028738, 0.162132, 0.417638, 1.12921, 1.87058" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.399893, 0.489521, 0.647365, 1.06874, 1.50633", \
"0.437732, 0.525784, 0.683852, 1.1051, 1.54331", \
"0.557924, 0.648567, 0.804746, 1.2262, 1.66577", \
"1.05453, 1.14546, 1.31272, 1.73377, 2.17163", \
"1.67038, 1.75938, 1.93698, 2.35926, 2.79662" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.028155, 0.134019, 0.337081, 0.904134, 1.49496", \
"0.0281534, 0.134019, 0.337076, 0.904133, 1.4949", \
"0.0281363, 0.134023, 0.337081, 0.904137, 1.4949", \
"0.0281337, 0.134014, 0.337075, 0.90412, 1.49497", \
"0.0281603, 0.134007, 0.337063, 0.904177, 1.49501" \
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
"0.389087, 0.489376, 0.672455, 1.16797, 1.6833", \
"0.427316, 0.526975, 0.709481, 1.20579, 1.72135", \
"0.553075, 0.653691, 0.835755, 1.3329, 1.84887", \
"1.12011, 1.21347, 1.40734, 1.90399, 2.41894", \
"1.83686, 1.92843, 2.12994, 2.62696, 3.14102" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0287167, 0.162138, 0.417637, 1.12919, 1.87047", \
"0.0286932, 0.162141, 0.41764, 1.12921, 1.87045", \
"0.0286773, 0.162134, 0.417649, 1.12922, 1.87043", \
"0.028674, 0.16214, 0.417662, 1.12923, 1.87057", \
"0.0287431, 0.162136, 0.417633, 1.12927, 1.87058" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.399662, 0.48944, 0.646451, 1.0677, 1.50542", \
"0.437053, 0.525302, 0.682755, 1.10459, 1.54247", \
"0.522128, 0.613002, 0.767511, 1.18899, 1.62844", \
"0.681118, 0.775573, 0.934759, 1.35401, 1.79359", \
"0.819691, 0.915618, 1.07432, 1.49192, 1.93181" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0281554, 0.134018, 0.337075, 0.904137, 1.49493", \
"0.0281545, 0.134016, 0.337075, 0.904134, 1.49491", \
"0.0282062, 0.134016, 0.33708, 0.90415, 1.49491", \
"0.0282043, 0.134003, 0.337057, 0.904148, 1.49493", \
"0.0282024, 0.134007, 0.337048, 0.904185, 1.49494" \
          );
        }
      }
      internal_power () {
        related_pin : "DB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0541182, 0.053857, 0.0549698, 0.0543762, 0.0537533", \
"0.0547017, 0.0544072, 0.0554668, 0.0548593, 0.0542469", \
"0.0618626, 0.0616951, 0.0626241, 0.0619682, 0.0615708", \
"0.100598, 0.100125, 0.102183, 0.101693, 0.100975", \
"0.149241, 0.150449, 0.152561, 0.151931, 0.151224" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0770718, 0.0769808, 0.0781627, 0.0779309, 0.0775473", \
"0.0785993, 0.0784039, 0.0796852, 0.0793184, 0.0790008", \
"0.0888891, 0.0890817, 0.0900409, 0.0896134, 0.0895335", \
"0.138514, 0.138846, 0.14185, 0.141769, 0.141146", \
"0.201368, 0.201398, 0.206025, 0.206089, 0.205956" \
          );
        }
      }
      internal_power () {
        related_pin : "GATEB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0539909, 0.053768, 0.0545434, 0.0540587, 0.0533919", \
"0.0546426, 0.0544453, 0.0550496, 0.0546598, 0.0541891", \
"0.062763, 0.0626449, 0.0635227, 0.0628498, 0.0624523", \
"0.116269, 0.11548, 0.117522, 0.117427, 0.1165", \
"0.191189, 0.190661, 0.193501, 0.193211, 0.192641" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0672099, 0.0672412, 0.0682232, 0.0678992, 0.067585", \
"0.0679146, 0.0677916, 0.0689031, 0.0686265, 0.0683866", \
"0.0716675, 0.0719279, 0.0726913, 0.072182, 0.0721136", \
"0.0806978, 0.0816056, 0.0834256, 0.0825282, 0.0822111", \
"0.0966439, 0.097653, 0.096412, 0.0953407, 0.0949982" \
          );
        }
      }
    }
    pin (DB) {
      direction : "input";
      capacitance : 0.00459598;
      rise_capacitance : 0.00460441;
      fall_capacitance : 0.00458755;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATEB";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.283153, 0.668153", \
"0.629153, 1.00715" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.237197, 0.260197", \
"0.557197, 0.556197" \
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
"-0.259, -0.615", \
"-0.612, -0.97" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.22, -0.222", \
"-0.546, -0.541" \
          );
        }
      }
      internal_power () {
        when : "!GATEB";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00132727, 0.000812707, 0.00132544, 0.00474802, 0.010115");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0111069, 0.0110982, 0.0115324, 0.0148965, 0.0202852");
        }
      }
    }
    pin (GATEB) {
      clock : true;
      direction : "input";
      capacitance : 0.00407961;
      rise_capacitance : 0.00407399;
      fall_capacitance : 0.00408523;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00166897, 0.00135297, 0.00167364, 0.00402318, 0.00776212");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00856458, 0.00831722, 0.00864544, 0.0108629, 0.0144793");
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
    cell_leakage_power : 6939.11;
    leakage_power () {
      value : 4059.62;
      when : "!DA&!DB&!CLKA&!CLKB&!QA&!QB";
    }
    leakage_power () {
      value : 5668.83;
      when : "!DA&!DB&!CLKA&!CLKB&QA&QB";
    }
    leakage_power () {
      value : 4051.03;
      when : "!DA&!DB&CLKA&CLKB&!QA&!QB";
    }
    leakage_power () {
      value : 7953.35;
      when : "!DA&!DB&CLKA&CLKB&QA&QB";
    }
    leakage_power () {
      value : 9699.67;
      when : "DA&DB&!CLKA&!CLKB&!QA&!QB";
    }
    leakage_power () {
      value : 8345.49;
      when : "DA&DB&!CLKA&!CLKB&QA&QB";
    }
    leakage_power () {
      value : 7397.96;
      when : "DA&DB&CLKA&CLKB&!QA&!QB";
    }
    leakage_power () {
      value : 8336.89;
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
"0.607955, 0.708083, 0.890345, 1.38637, 1.90163", \
"0.642565, 0.741654, 0.925099, 1.42158, 1.93738", \
"0.73565, 0.834609, 1.01861, 1.51518, 2.02967", \
"0.932534, 1.03325, 1.22173, 1.71538, 2.23062", \
"1.08796, 1.18923, 1.37723, 1.86942, 2.38638" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0308716, 0.162109, 0.417301, 1.12938, 1.87033", \
"0.0309714, 0.162106, 0.417321, 1.12933, 1.87027", \
"0.0310476, 0.1621, 0.417345, 1.1293, 1.87031", \
"0.0311055, 0.162099, 0.417399, 1.12914, 1.87039", \
"0.0310673, 0.162097, 0.417298, 1.12881, 1.87045" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.567028, 0.656589, 0.811737, 1.2331, 1.67192", \
"0.601529, 0.69029, 0.845297, 1.26883, 1.70728", \
"0.695745, 0.784938, 0.940339, 1.36271, 1.80083", \
"0.91084, 1.00191, 1.16065, 1.5795, 2.02115", \
"1.09558, 1.18656, 1.34799, 1.76584, 2.20773" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0295599, 0.133865, 0.336527, 0.903793, 1.49465", \
"0.0296254, 0.133867, 0.336512, 0.903782, 1.49465", \
"0.0296881, 0.13389, 0.336527, 0.903671, 1.49464", \
"0.0297315, 0.13388, 0.336577, 0.903669, 1.49467", \
"0.0297259, 0.133889, 0.336513, 0.903623, 1.49465" \
          );
        }
      }
      internal_power () {
        related_pin : "CLKA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.08996, 0.0908064, 0.0913353, 0.0907908, 0.0902528", \
"0.0901716, 0.0903027, 0.0910469, 0.0904308, 0.0900926", \
"0.0912877, 0.0910576, 0.0921686, 0.0913135, 0.0907298", \
"0.0956067, 0.0956865, 0.0974631, 0.0961566, 0.0955939", \
"0.103144, 0.103842, 0.103889, 0.102396, 0.101764" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.094669, 0.0946985, 0.0952991, 0.0950546, 0.094769", \
"0.0940307, 0.0940787, 0.0946166, 0.0945319, 0.0943112", \
"0.0956123, 0.0954526, 0.0964531, 0.0959021, 0.0955417", \
"0.103462, 0.103598, 0.105151, 0.104468, 0.104275", \
"0.115968, 0.116075, 0.116835, 0.11625, 0.115927" \
          );
        }
      }
    }
    pin (DA) {
      direction : "input";
      capacitance : 0.00450492;
      rise_capacitance : 0.00450754;
      fall_capacitance : 0.0045023;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLKA";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.404767, 0.286767", \
"0.745767, 0.629767" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.354898, 0.125898", \
"0.673898, 0.454898" \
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
"-0.326, -0.267", \
"-0.669, -0.609" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.248, -0.056", \
"-0.569, -0.387" \
          );
        }
      }
      internal_power () {
        when : "!CLKA";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0745543, 0.0746799, 0.0802815, 0.117927, 0.170273");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0950946, 0.0959848, 0.104643, 0.154397, 0.219126");
        }
      }
      internal_power () {
        when : "CLKA";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00139615, 0.000918868, 0.00145741, 0.00492258, 0.0102741");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.011029, 0.0108914, 0.0113689, 0.0147475, 0.0201353");
        }
      }
    }
    pin (CLKA) {
      clock : true;
      direction : "input";
      capacitance : 0.00311247;
      rise_capacitance : 0.00310811;
      fall_capacitance : 0.00312121;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0146406, 0.0141306, 0.0142582, 0.016416, 0.0203502");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0224172, 0.0218865, 0.0219898, 0.0240906, 0.0279346");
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
"0.573552, 0.673548, 0.856281, 1.34967, 1.86554", \
"0.608299, 0.707189, 0.891526, 1.3856, 1.90085", \
"0.7011, 0.800683, 0.984299, 1.47837, 1.99353", \
"0.895967, 0.999123, 1.185, 1.67987, 2.19502", \
"1.05213, 1.15557, 1.34093, 1.83486, 2.35117" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0295016, 0.161864, 0.417261, 1.12919, 1.87037", \
"0.0295718, 0.161889, 0.417264, 1.12918, 1.87034", \
"0.0296482, 0.16186, 0.417273, 1.12933, 1.87035", \
"0.0298351, 0.161847, 0.417323, 1.12918, 1.87025", \
"0.0299334, 0.161883, 0.417312, 1.12887, 1.87029" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.530765, 0.620534, 0.775539, 1.19734, 1.63438", \
"0.565081, 0.654341, 0.809528, 1.23282, 1.66934", \
"0.659371, 0.74866, 0.904411, 1.32697, 1.76353", \
"0.873048, 0.966758, 1.12542, 1.54493, 1.98317", \
"1.05884, 1.153, 1.31198, 1.72963, 2.17046" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0285975, 0.133651, 0.336494, 0.903877, 1.49464", \
"0.0286396, 0.133649, 0.33647, 0.903834, 1.49462", \
"0.0286973, 0.133666, 0.336491, 0.903833, 1.49464", \
"0.0288075, 0.133646, 0.336543, 0.903682, 1.49469", \
"0.0287713, 0.133649, 0.336476, 0.903632, 1.49462" \
          );
        }
      }
      internal_power () {
        related_pin : "CLKB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.08996, 0.0908193, 0.0915114, 0.0905557, 0.0900906", \
"0.0894086, 0.0903828, 0.0912549, 0.0903189, 0.089856", \
"0.0909557, 0.0911605, 0.0922209, 0.0910425, 0.0905988", \
"0.0954464, 0.0958254, 0.0970809, 0.096057, 0.0955571", \
"0.103363, 0.104287, 0.103504, 0.102304, 0.101849" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.094669, 0.0948169, 0.0954346, 0.0951737, 0.0948631", \
"0.0936056, 0.094109, 0.0947581, 0.0946557, 0.0943796", \
"0.0954706, 0.0955381, 0.0966945, 0.0959304, 0.0957729", \
"0.103431, 0.103876, 0.105483, 0.104631, 0.104208", \
"0.115923, 0.116574, 0.117071, 0.116192, 0.115765" \
          );
        }
      }
    }
    pin (DB) {
      direction : "input";
      capacitance : 0.00450497;
      rise_capacitance : 0.00450775;
      fall_capacitance : 0.0045022;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLKB";
        timing_type : setup_rising;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.407767, 0.286767", \
"0.748767, 0.629767" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.358898, 0.127898", \
"0.675898, 0.455898" \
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
"-0.326, -0.267", \
"-0.669, -0.609" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.248, -0.056", \
"-0.569, -0.387" \
          );
        }
      }
      internal_power () {
        when : "!CLKB";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0745543, 0.0746799, 0.0802815, 0.117927, 0.170273");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0950946, 0.0959848, 0.104643, 0.154397, 0.219126");
        }
      }
      internal_power () {
        when : "CLKB";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00139615, 0.000918868, 0.00145741, 0.00492258, 0.0102741");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.011029, 0.0108914, 0.0113689, 0.0147475, 0.0201353");
        }
      }
    }
    pin (CLKB) {
      clock : true;
      direction : "input";
      capacitance : 0.00311248;
      rise_capacitance : 0.00310811;
      fall_capacitance : 0.00312122;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0146406, 0.0141306, 0.0142582, 0.016416, 0.0203502");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0224172, 0.0218865, 0.0219898, 0.0240906, 0.0279346");
        }
      }
    }
    ff (IQ,IQN) {
      clocked_on : "CLKA & CLKB";
      next_state : "DA";
    }
  }
}
