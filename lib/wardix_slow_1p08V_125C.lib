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
    area : 59.8752;
    cell_leakage_power : 2502.03;
    leakage_power () {
      value : 2055.31;
      when : "!D&!GATE&!Q";
    }
    leakage_power () {
      value : 2776.7;
      when : "!D&!GATE&Q";
    }
    leakage_power () {
      value : 2357.97;
      when : "!D&GATE&!Q";
    }
    leakage_power () {
      value : 3324.07;
      when : "D&!GATE&!Q";
    }
    leakage_power () {
      value : 2097.74;
      when : "D&!GATE&Q";
    }
    leakage_power () {
      value : 2400.4;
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
"0.285771, 0.41684, 0.638709, 1.25328, 1.89416", \
"0.323523, 0.453551, 0.675968, 1.29058, 1.93079", \
"0.436687, 0.566791, 0.788252, 1.40365, 2.04401", \
"0.831901, 0.967209, 1.18951, 1.80359, 2.44263", \
"1.25231, 1.3954, 1.62254, 2.23637, 2.87478" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0443474, 0.19641, 0.511573, 1.39177, 2.3086", \
"0.0443271, 0.196419, 0.511564, 1.39176, 2.3087", \
"0.0443461, 0.196413, 0.511545, 1.39177, 2.30865", \
"0.0417363, 0.196469, 0.511605, 1.39181, 2.30868", \
"0.0412598, 0.19655, 0.511756, 1.39192, 2.30884" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.298338, 0.397134, 0.550152, 0.971825, 1.41137", \
"0.334756, 0.432259, 0.585486, 1.00784, 1.44705", \
"0.434757, 0.533241, 0.683552, 1.10729, 1.54703", \
"0.735905, 0.84062, 0.995152, 1.41473, 1.85385", \
"1.00089, 1.11197, 1.26829, 1.68788, 2.12768" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0344672, 0.131734, 0.332179, 0.899062, 1.48996", \
"0.0344471, 0.131729, 0.33217, 0.899063, 1.48995", \
"0.0345483, 0.131742, 0.332162, 0.899063, 1.48991", \
"0.0357989, 0.132511, 0.332515, 0.899154, 1.48993", \
"0.0373004, 0.133419, 0.332741, 0.899597, 1.49034" \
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
"0.237028, 0.368124, 0.589482, 1.20458, 1.84517", \
"0.276629, 0.406889, 0.628688, 1.24381, 1.8844", \
"0.396381, 0.525741, 0.747902, 1.36332, 2.00423", \
"0.724258, 0.861747, 1.07776, 1.69386, 2.33346", \
"0.959957, 1.1061, 1.32087, 1.9357, 2.57381" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0434016, 0.19637, 0.51157, 1.39175, 2.30863", \
"0.0435557, 0.196372, 0.511573, 1.39174, 2.30863", \
"0.0436741, 0.196382, 0.511535, 1.39178, 2.30862", \
"0.0441178, 0.196704, 0.511867, 1.39181, 2.3087", \
"0.0459969, 0.197127, 0.512098, 1.39234, 2.30897" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.226445, 0.325167, 0.477925, 0.900076, 1.33949", \
"0.267498, 0.365332, 0.518303, 0.940541, 1.38019", \
"0.388855, 0.48657, 0.6387, 1.06167, 1.50123", \
"0.699431, 0.805526, 0.955513, 1.37605, 1.81526", \
"0.930491, 1.04149, 1.19581, 1.6085, 2.04871" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0343504, 0.131706, 0.332169, 0.899036, 1.48997", \
"0.0343016, 0.131705, 0.33216, 0.899072, 1.48998", \
"0.0341447, 0.131683, 0.332153, 0.899066, 1.48991", \
"0.0358917, 0.131599, 0.331761, 0.898924, 1.48992", \
"0.0397932, 0.132102, 0.331962, 0.898327, 1.48937" \
          );
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0356397, 0.0358873, 0.0357555, 0.0354798, 0.0353203", \
"0.0360239, 0.0362783, 0.0360197, 0.0358023, 0.0356001", \
"0.0417589, 0.0420424, 0.0416579, 0.0414649, 0.0413766", \
"0.069531, 0.0704335, 0.0705792, 0.0697305, 0.0695155", \
"0.106206, 0.106811, 0.107493, 0.10687, 0.106274" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0434251, 0.0437379, 0.043888, 0.0438303, 0.043764", \
"0.0435867, 0.0439164, 0.0440025, 0.0440312, 0.0439532", \
"0.0470818, 0.0474503, 0.0473296, 0.0472998, 0.047352", \
"0.0643854, 0.0652, 0.06569, 0.0651511, 0.0649934", \
"0.0802968, 0.0815993, 0.0855692, 0.0854446, 0.0850814" \
          );
        }
      }
      internal_power () {
        related_pin : "GATE";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0292523, 0.0294869, 0.0293179, 0.0290998, 0.0289192", \
"0.0303789, 0.030627, 0.0304195, 0.0301862, 0.0300383", \
"0.0370375, 0.0371534, 0.0369685, 0.0367571, 0.036699", \
"0.0548362, 0.0558671, 0.0550485, 0.0546579, 0.054473", \
"0.0710115, 0.0728209, 0.070504, 0.0696388, 0.0691903" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0285571, 0.0288808, 0.0289577, 0.0289787, 0.0289373", \
"0.0297969, 0.0301814, 0.0302589, 0.0302776, 0.0302442", \
"0.036704, 0.0370251, 0.0370397, 0.0370302, 0.0370129", \
"0.0541, 0.0551839, 0.0552159, 0.0548871, 0.0547279", \
"0.0703704, 0.071736, 0.0705569, 0.0696185, 0.0695392" \
          );
        }
      }
    }
    pin (D) {
      direction : "input";
      capacitance : 0.00539025;
      rise_capacitance : 0.00538301;
      fall_capacitance : 0.00539749;
      max_transition : 2.5074;
      timing () {
        related_pin : "GATE";
        timing_type : setup_falling;
        rise_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.245093, 0.636093", \
"0.526093, 0.860093" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.230905, 0.612905", \
"0.478905, 0.839905" \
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
"-0.194, -0.351", \
"-0.489, -0.607" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.209, -0.341", \
"-0.466, -0.66" \
          );
        }
      }
      internal_power () {
        when : "!GATE";
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00747844, 0.00700812, 0.0072615, 0.00949795, 0.013118");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0131274, 0.0127086, 0.0129556, 0.0150972, 0.0186329");
        }
      }
    }
    pin (GATE) {
      clock : true;
      direction : "input";
      capacitance : 0.00649356;
      rise_capacitance : 0.00648402;
      fall_capacitance : 0.00650309;
      max_transition : 2.5074;
      internal_power () {
        rise_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00204207, 0.00184576, 0.00198947, 0.00302219, 0.00477388");
        }
        fall_power (passive_power_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00544951, 0.00528539, 0.00540603, 0.00637875, 0.00805346");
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
"0.426487, 0.526523, 0.711939, 1.20748, 1.72236", \
"0.46535, 0.56397, 0.7491, 1.2453, 1.76027", \
"0.59569, 0.696074, 0.878632, 1.37573, 1.89155", \
"1.13988, 1.2379, 1.43008, 1.92547, 2.44175", \
"1.8175, 1.92408, 2.11997, 2.61506, 3.12996" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0291998, 0.162029, 0.417453, 1.12901, 1.87012", \
"0.0292326, 0.162027, 0.417425, 1.129, 1.87027", \
"0.0292095, 0.162024, 0.417415, 1.12902, 1.87024", \
"0.0291972, 0.162026, 0.417418, 1.12898, 1.87031", \
"0.0292388, 0.162035, 0.417418, 1.12902, 1.87029" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.416259, 0.506036, 0.664114, 1.08566, 1.5242", \
"0.453797, 0.542114, 0.700656, 1.12213, 1.56121", \
"0.574855, 0.665913, 0.821758, 1.24337, 1.68372", \
"1.07174, 1.16413, 1.32971, 1.75099, 2.18863", \
"1.68434, 1.77596, 1.95418, 2.37652, 2.81458" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0289799, 0.134087, 0.336937, 0.904036, 1.49477", \
"0.028978, 0.134086, 0.336938, 0.904074, 1.49477", \
"0.0289757, 0.134089, 0.336936, 0.904072, 1.4948", \
"0.0289764, 0.134088, 0.336938, 0.904021, 1.49483", \
"0.0290199, 0.134095, 0.336922, 0.904025, 1.49477" \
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
"0.39425, 0.49477, 0.677857, 1.17385, 1.68873", \
"0.432447, 0.532524, 0.714915, 1.21158, 1.72691", \
"0.558936, 0.659601, 0.841484, 1.33864, 1.85488", \
"1.12549, 1.21953, 1.41296, 1.90975, 2.42505", \
"1.84002, 1.93479, 2.13389, 2.6309, 3.14572" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0292503, 0.162026, 0.417446, 1.12899, 1.87022", \
"0.0292298, 0.162033, 0.417437, 1.129, 1.87025", \
"0.0292206, 0.162032, 0.417447, 1.12903, 1.87023", \
"0.0291989, 0.16203, 0.417418, 1.12899, 1.87029", \
"0.0292121, 0.162018, 0.417419, 1.12905, 1.87032" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.416049, 0.505932, 0.663257, 1.08476, 1.52362", \
"0.453052, 0.542063, 0.699671, 1.12165, 1.55996", \
"0.537915, 0.62887, 0.784287, 1.20613, 1.64622", \
"0.697238, 0.793471, 0.952022, 1.37129, 1.81046", \
"0.835377, 0.928803, 1.0906, 1.50909, 1.94885" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0289813, 0.134085, 0.336938, 0.904045, 1.49474", \
"0.0289758, 0.134086, 0.336937, 0.904062, 1.49473", \
"0.0290189, 0.134085, 0.336946, 0.904089, 1.4948", \
"0.0290309, 0.13407, 0.336921, 0.904052, 1.49478", \
"0.0290646, 0.134078, 0.336901, 0.903942, 1.49476" \
          );
        }
      }
      internal_power () {
        related_pin : "DA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0541182, 0.0541888, 0.0552926, 0.0548945, 0.0542178", \
"0.0547035, 0.0547116, 0.05579, 0.0553062, 0.0547944", \
"0.0618721, 0.061992, 0.0629686, 0.0623496, 0.0620631", \
"0.100517, 0.100632, 0.102538, 0.102059, 0.10146", \
"0.149023, 0.151671, 0.153031, 0.152163, 0.151712" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0770718, 0.0772776, 0.0785303, 0.0783103, 0.0778934", \
"0.0786038, 0.0786489, 0.0800622, 0.0796727, 0.0793826", \
"0.0888893, 0.0894847, 0.0904283, 0.089967, 0.0899144", \
"0.138657, 0.139476, 0.142193, 0.142153, 0.141551", \
"0.200965, 0.201597, 0.20638, 0.206483, 0.206241" \
          );
        }
      }
      internal_power () {
        related_pin : "GATEA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0539909, 0.0541072, 0.0548742, 0.0545612, 0.0538965", \
"0.0546509, 0.0547876, 0.0553881, 0.0551474, 0.0546993", \
"0.0627911, 0.062998, 0.0638522, 0.063246, 0.0628831", \
"0.116318, 0.115918, 0.117975, 0.117833, 0.116974", \
"0.191142, 0.191715, 0.193781, 0.193512, 0.193208" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0672099, 0.067503, 0.0686019, 0.0682776, 0.0680114", \
"0.0679223, 0.0680796, 0.0692953, 0.0689971, 0.0686572", \
"0.0716152, 0.0721474, 0.0730589, 0.072549, 0.0724886", \
"0.0806045, 0.0820984, 0.0838447, 0.0829162, 0.0825595", \
"0.0964297, 0.0972623, 0.096699, 0.0957214, 0.0954392" \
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
"0.284341, 0.669341", \
"0.629341, 1.00034" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.245229, 0.269229", \
"0.568229, 0.559229" \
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
"-0.268, -0.62", \
"-0.619, -0.969" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.227, -0.226", \
"-0.556, -0.541" \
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
"0.421254, 0.521192, 0.706627, 1.20193, 1.7169", \
"0.460111, 0.558583, 0.743744, 1.23976, 1.7547", \
"0.590068, 0.690474, 0.873142, 1.37014, 1.88588", \
"1.13463, 1.23239, 1.42454, 1.9196, 2.43563", \
"1.81317, 1.91952, 2.11533, 2.61043, 3.12499" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0286669, 0.161951, 0.417413, 1.12899, 1.87011", \
"0.0286972, 0.16195, 0.417423, 1.12899, 1.87025", \
"0.0286668, 0.161941, 0.417431, 1.12903, 1.87022", \
"0.028663, 0.161945, 0.417434, 1.12905, 1.87026", \
"0.0287385, 0.161949, 0.41742, 1.12905, 1.87034" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.399893, 0.489438, 0.64748, 1.06893, 1.50649", \
"0.437481, 0.525458, 0.683961, 1.10532, 1.54353", \
"0.557788, 0.649063, 0.80492, 1.22619, 1.66616", \
"1.05524, 1.14716, 1.31269, 1.73387, 2.17192", \
"1.66772, 1.75891, 1.93702, 2.35966, 2.79651" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.028155, 0.133922, 0.336915, 0.904021, 1.49482", \
"0.0281518, 0.133921, 0.33692, 0.904018, 1.4948", \
"0.0281393, 0.133922, 0.336926, 0.904042, 1.49475", \
"0.0281354, 0.13392, 0.336934, 0.904007, 1.49482", \
"0.0281628, 0.133918, 0.336907, 0.904065, 1.49483" \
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
"0.389087, 0.489444, 0.672551, 1.16833, 1.6833", \
"0.427256, 0.527179, 0.709612, 1.20608, 1.72146", \
"0.55322, 0.653924, 0.835916, 1.33295, 1.84906", \
"1.12045, 1.21423, 1.4076, 1.9041, 2.41904", \
"1.83647, 1.93102, 2.13002, 2.62702, 3.14146" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0287167, 0.161945, 0.41741, 1.12899, 1.87026", \
"0.028694, 0.161949, 0.417407, 1.129, 1.87025", \
"0.0286743, 0.161943, 0.417415, 1.12901, 1.87021", \
"0.0286745, 0.16195, 0.417424, 1.12904, 1.87031", \
"0.0287427, 0.161945, 0.417391, 1.12902, 1.87036" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.399662, 0.48929, 0.64657, 1.06801, 1.50591", \
"0.436758, 0.525422, 0.682986, 1.10477, 1.54232", \
"0.52184, 0.612195, 0.767566, 1.18912, 1.62872", \
"0.680317, 0.776661, 0.935259, 1.35427, 1.79372", \
"0.817907, 0.911877, 1.07372, 1.49214, 1.93256" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0281554, 0.13392, 0.336912, 0.904024, 1.49479", \
"0.0281535, 0.133918, 0.336914, 0.904009, 1.49477", \
"0.0282016, 0.133922, 0.336925, 0.904033, 1.49474", \
"0.0281996, 0.133907, 0.336892, 0.904042, 1.49477", \
"0.0282322, 0.133908, 0.336899, 0.903984, 1.49478" \
          );
        }
      }
      internal_power () {
        related_pin : "DB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0541182, 0.0542086, 0.0552986, 0.0548982, 0.0542178", \
"0.0547035, 0.0547301, 0.0557967, 0.0553143, 0.0547948", \
"0.0618721, 0.0620082, 0.0629751, 0.0623604, 0.0620728", \
"0.100517, 0.100625, 0.102547, 0.102082, 0.101498", \
"0.149023, 0.151672, 0.153036, 0.152171, 0.151707" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0770718, 0.0772776, 0.0785303, 0.0783103, 0.0778934", \
"0.0786038, 0.0786489, 0.0800622, 0.0796727, 0.0793826", \
"0.0888893, 0.0894847, 0.0904283, 0.089967, 0.0899144", \
"0.138657, 0.139476, 0.142193, 0.142153, 0.141551", \
"0.200965, 0.201597, 0.20638, 0.206483, 0.206241" \
          );
        }
      }
      internal_power () {
        related_pin : "GATEB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0539909, 0.0541261, 0.0548796, 0.0545675, 0.0538957", \
"0.0546509, 0.0548074, 0.0553954, 0.0551487, 0.0546989", \
"0.0627911, 0.0630193, 0.06386, 0.0632605, 0.0628947", \
"0.116318, 0.115914, 0.117983, 0.117853, 0.117004", \
"0.191142, 0.191707, 0.193782, 0.193522, 0.193205" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0672099, 0.067503, 0.0686019, 0.0682776, 0.0680114", \
"0.0679223, 0.0680796, 0.0692953, 0.0689971, 0.0686572", \
"0.0716152, 0.0721474, 0.0730589, 0.072549, 0.0724886", \
"0.0806045, 0.0820984, 0.0838447, 0.0829162, 0.0825595", \
"0.0964297, 0.0972623, 0.096699, 0.0957214, 0.0954392" \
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
"0.291341, 0.674341", \
"0.636341, 1.00334" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.243229, 0.271229", \
"0.567229, 0.558229" \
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
"-0.268, -0.62", \
"-0.619, -0.969" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.227, -0.226", \
"-0.556, -0.541" \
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
"0.607955, 0.708029, 0.891038, 1.38432, 1.90101", \
"0.64266, 0.741609, 0.925727, 1.42004, 1.93686", \
"0.735725, 0.8347, 1.019, 1.51377, 2.02912", \
"0.93246, 1.0341, 1.22137, 1.7152, 2.23041", \
"1.08778, 1.19079, 1.37587, 1.87054, 2.38698" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0308716, 0.162123, 0.417325, 1.1291, 1.87051", \
"0.0309151, 0.16211, 0.41732, 1.12909, 1.87035", \
"0.0309523, 0.162104, 0.417377, 1.12908, 1.87047", \
"0.0310819, 0.162101, 0.417368, 1.12918, 1.87041", \
"0.0310227, 0.1621, 0.417323, 1.12904, 1.87033" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.567028, 0.656611, 0.812242, 1.23344, 1.67283", \
"0.601647, 0.690424, 0.846024, 1.2688, 1.70798", \
"0.695889, 0.785248, 0.941292, 1.36261, 1.80166", \
"0.910612, 1.00239, 1.16148, 1.58078, 2.02069", \
"1.09535, 1.18873, 1.3486, 1.76615, 2.20735" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0295599, 0.133881, 0.33654, 0.903754, 1.49472", \
"0.0295866, 0.133879, 0.336523, 0.903707, 1.49478", \
"0.0296101, 0.133878, 0.336579, 0.903722, 1.49481", \
"0.0296796, 0.133879, 0.33652, 0.903803, 1.49472", \
"0.0296733, 0.133881, 0.336547, 0.903776, 1.49491" \
          );
        }
      }
      internal_power () {
        related_pin : "CLKA";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.08996, 0.0910657, 0.0918132, 0.09106, 0.0906562", \
"0.0901336, 0.0905667, 0.0915214, 0.0908072, 0.0904557", \
"0.091203, 0.0913453, 0.092567, 0.0916107, 0.0912262", \
"0.0956084, 0.0961733, 0.0977355, 0.0965448, 0.0961601", \
"0.103118, 0.104699, 0.104088, 0.102743, 0.102448" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.094669, 0.0950118, 0.0957617, 0.095509, 0.0951583", \
"0.0939833, 0.0944084, 0.0951213, 0.0950263, 0.0946938", \
"0.0955058, 0.0958191, 0.097016, 0.096279, 0.0960749", \
"0.103401, 0.103975, 0.105681, 0.104986, 0.104543", \
"0.115906, 0.116804, 0.117314, 0.116518, 0.116069" \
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
"0.416957, 0.289957", \
"0.755957, 0.625957" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.369733, 0.135733", \
"0.688733, 0.456733" \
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
"-0.336, -0.268", \
"-0.674, -0.603" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.254, -0.06", \
"-0.573, -0.386" \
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
"0.573552, 0.673089, 0.856066, 1.34968, 1.86545", \
"0.607792, 0.706644, 0.890825, 1.38535, 1.90133", \
"0.700582, 0.799692, 0.984094, 1.47903, 1.99367", \
"0.896045, 0.999048, 1.18641, 1.67994, 2.19518", \
"1.05184, 1.15575, 1.34082, 1.83497, 2.35142" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0295016, 0.161868, 0.417244, 1.12914, 1.87035", \
"0.0295837, 0.161863, 0.41726, 1.12935, 1.87028", \
"0.029657, 0.16186, 0.417287, 1.12931, 1.87031", \
"0.0298591, 0.161853, 0.417328, 1.12922, 1.87031", \
"0.029737, 0.161858, 0.417293, 1.12886, 1.87024" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.530765, 0.619958, 0.775534, 1.19755, 1.63442", \
"0.564864, 0.653789, 0.809273, 1.2333, 1.66952", \
"0.658753, 0.748689, 0.904588, 1.32729, 1.76365", \
"0.873583, 0.965961, 1.12493, 1.54529, 1.98345", \
"1.05835, 1.15228, 1.31207, 1.72992, 2.17066" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.0285975, 0.133657, 0.336477, 0.903781, 1.49462", \
"0.0286465, 0.133652, 0.336481, 0.903869, 1.49463", \
"0.0286969, 0.133651, 0.336497, 0.903818, 1.49465", \
"0.0287875, 0.133653, 0.336494, 0.903692, 1.49469", \
"0.0287744, 0.133653, 0.336498, 0.903627, 1.49468" \
          );
        }
      }
      internal_power () {
        related_pin : "CLKB";
        rise_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.08996, 0.0911127, 0.0918738, 0.0910823, 0.090793", \
"0.0901336, 0.090608, 0.0915769, 0.0908431, 0.0905945", \
"0.091203, 0.0913775, 0.0926218, 0.0916669, 0.0913488", \
"0.0956084, 0.0961579, 0.0977793, 0.0966761, 0.0962292", \
"0.103118, 0.104657, 0.104172, 0.102884, 0.102489" \
          );
        }
        fall_power (power_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
"0.094669, 0.0950118, 0.0957617, 0.095509, 0.0951583", \
"0.0939833, 0.0944084, 0.0951213, 0.0950263, 0.0946938", \
"0.0955058, 0.0958191, 0.097016, 0.096279, 0.0960749", \
"0.103401, 0.103975, 0.105681, 0.104986, 0.104543", \
"0.115906, 0.116804, 0.117314, 0.116518, 0.116069" \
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
"0.419957, 0.289957", \
"0.757957, 0.625957" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"0.373733, 0.137733", \
"0.692733, 0.458733" \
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
"-0.336, -0.268", \
"-0.674, -0.603" \
          );
        }
        fall_constraint (constraint_2x2) {
          index_1 ("0.0186, 0.6408");
          index_2 ("0.0186, 0.6408");
          values ( \
"-0.254, -0.06", \
"-0.572, -0.386" \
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
