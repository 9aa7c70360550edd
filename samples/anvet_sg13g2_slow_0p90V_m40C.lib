/* Generated file, written by "anvet merge slow_0p90V_m40C" from per-cell files of "anvet corner". */
library (anvet_sg13g2_slow_0p90V_m40C) {
  comment : "Every timing value and capacitance in this library was measured with ngspice by ANVET at corner slow_0p90V_m40C, using the ss models at 0.9 V and -40 C.";
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 2.5074;
  in_place_swap_mode : match_footprint;
  nom_process : 1;
  nom_voltage : 0.9;
  nom_temperature : -40;
  default_operating_conditions : slow_0p90V_m40C;
  voltage_map (VDD, 0.9);
  voltage_map (VSS, 0);
  operating_conditions (slow_0p90V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 0.9;
  }
  lu_table_template (constraint_template_10x15_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.26748, 0.51636, 0.70302, 0.88968, 1.263, 1.6778, 2.0926, 2.3, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.14304, 0.26748, 0.39192, 0.45414, 0.51636, 0.60969, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074" \
    );
  }
  lu_table_template (constraint_template_15x16_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.18452, 0.35044, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.04075, 2.1963, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.0739067, 0.129213, 0.18452, 0.239827, 0.295133, 0.35044, 0.4334, 0.51636, 0.6408, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
    );
  }
  lu_table_template (constraint_template_17x27_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.26748, 0.39192, 0.51636, 0.6408, 0.76524, 0.88968, 1.01412, 1.13856, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.1963, 2.35185, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.10156, 0.18452, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.57858, 0.6408, 0.70302, 0.76524, 0.82746, 0.88968, 0.9519, 1.01412, 1.07634, 1.13856, 1.20078, 1.263, 1.34077, 1.41855, 1.49633, 1.5741, 1.8852, 2.1963, 2.5074" \
    );
  }
  lu_table_template (constraint_template_9x17_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.6778, 2.0926, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.068376, 0.118152, 0.167928, 0.217704, 0.26748, 0.317256, 0.416808, 0.51636, 0.76524, 1.01412, 1.263, 1.4704, 1.6778, 1.8852, 2.0926, 2.5074" \
    );
  }
  lu_table_template (delay_template_7x10_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
    );
    index_2 ( \
      "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
    );
  }
  cell (sg13g2_dfrbp_2) {
    area : 54.432;
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.6;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        sdf_edges : start_edge;
        cell_rise (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.73501, 0.744699, 0.746292, 0.763006, 0.825459, 0.929447, 1.11348, 1.428, 1.95507, 2.83484", \
            "0.740408, 0.757608, 0.765291, 0.790885, 0.863027, 0.971991, 1.1581, 1.47303, 2.00008, 2.87988", \
            "0.7794, 0.797793, 0.80646, 0.833556, 0.907498, 1.01732, 1.20374, 1.51874, 2.04584, 2.92557", \
            "0.870376, 0.889135, 0.898129, 0.925791, 1.00012, 1.11011, 1.29653, 1.61152, 2.13863, 3.01838", \
            "1.04517, 1.06395, 1.07299, 1.1006, 1.17492, 1.28478, 1.47117, 1.78616, 2.31325, 3.19302", \
            "1.3445, 1.36327, 1.3722, 1.39991, 1.47413, 1.58404, 1.77039, 2.08541, 2.61239, 3.49225", \
            "1.8463, 1.86506, 1.87412, 1.90174, 1.97591, 2.08565, 2.27215, 2.58711, 3.11421, 3.99394" \
          );
        }
        rise_transition (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.048458, 0.075671, 0.101969, 0.153428, 0.265467, 0.422648, 0.684079, 1.12234, 1.8536, 3.07257", \
            "0.048369, 0.075622, 0.101954, 0.153432, 0.265482, 0.422627, 0.684233, 1.12229, 1.8536, 3.07263", \
            "0.048364, 0.075618, 0.101951, 0.1534, 0.265361, 0.422644, 0.684131, 1.12242, 1.8536, 3.07259", \
            "0.048364, 0.075594, 0.101954, 0.15343, 0.265444, 0.422648, 0.684132, 1.12234, 1.85349, 3.07266", \
            "0.048372, 0.075636, 0.10195, 0.153406, 0.265355, 0.422644, 0.684242, 1.12234, 1.85357, 3.07258", \
            "0.048427, 0.075659, 0.101955, 0.153436, 0.265441, 0.422648, 0.684173, 1.12229, 1.85348, 3.07259", \
            "0.048486, 0.075681, 0.101984, 0.153438, 0.265575, 0.422493, 0.683975, 1.12231, 1.85349, 3.07265" \
          );
        }
        cell_fall (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.603615, 0.620653, 0.63277, 0.66237, 0.73065, 0.828434, 0.993526, 1.27311, 1.74049, 2.52024", \
            "0.639282, 0.658951, 0.672573, 0.703797, 0.773607, 0.872345, 1.03811, 1.31783, 1.78532, 2.56504", \
            "0.68355, 0.703317, 0.716991, 0.748298, 0.818267, 0.917241, 1.08338, 1.36314, 1.83064, 2.61033", \
            "0.775114, 0.794851, 0.808519, 0.839838, 0.910005, 1.00913, 1.17546, 1.45521, 1.92272, 2.70244", \
            "0.949825, 0.969554, 0.983237, 1.01462, 1.0849, 1.18415, 1.35049, 1.63033, 2.09776, 2.8775", \
            "1.24704, 1.26679, 1.28049, 1.31177, 1.38215, 1.48152, 1.64773, 1.92762, 2.39505, 3.17484", \
            "1.73967, 1.75943, 1.77315, 1.80454, 1.87484, 1.9742, 2.14039, 2.42032, 2.8878, 3.6675" \
          );
        }
        fall_transition (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.044173, 0.069469, 0.093045, 0.138704, 0.234371, 0.36785, 0.590341, 0.96255, 1.58417, 2.62072", \
            "0.044128, 0.069437, 0.093023, 0.138647, 0.234324, 0.367886, 0.59015, 0.96282, 1.5843, 2.62072", \
            "0.04412, 0.069427, 0.093017, 0.138737, 0.2344, 0.368043, 0.590142, 0.96275, 1.58419, 2.62072", \
            "0.044123, 0.069415, 0.093006, 0.13874, 0.234361, 0.367997, 0.59043, 0.96282, 1.5843, 2.62071", \
            "0.044099, 0.069414, 0.093019, 0.138739, 0.234302, 0.367965, 0.5904, 0.96253, 1.58426, 2.62072", \
            "0.044106, 0.06941, 0.093, 0.13874, 0.23424, 0.36795, 0.59024, 0.96264, 1.58413, 2.62072", \
            "0.04411, 0.06942, 0.09301, 0.13868, 0.23439, 0.36773, 0.5903, 0.96255, 1.5843, 2.62071" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : positive_unate;
        timing_type : clear;
        sdf_edges : start_edge;
        cell_fall (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.93547, 0.94573, 0.95048, 0.97362, 1.03869, 1.13604, 1.30129, 1.58069, 2.04809, 2.82782", \
            "0.98013, 0.99046, 0.99523, 1.01842, 1.08351, 1.18072, 1.34581, 1.62507, 2.09238, 2.87212", \
            "1.02527, 1.03553, 1.0403, 1.0634, 1.12846, 1.22554, 1.39051, 1.66973, 2.13697, 2.9167", \
            "1.11627, 1.12653, 1.13124, 1.15437, 1.21926, 1.31623, 1.4812, 1.7603, 2.22743, 3.0071", \
            "1.29514, 1.30535, 1.31009, 1.33314, 1.39801, 1.49494, 1.65964, 1.93878, 2.40589, 3.1854", \
            "1.60564, 1.61582, 1.62048, 1.64361, 1.70844, 1.80522, 1.9701, 2.24899, 2.71604, 3.4957", \
            "2.14704, 2.16634, 2.18024, 2.21192, 2.28252, 2.38217, 2.54887, 2.82903, 3.29702, 4.07726" \
          );
        }
        fall_transition (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.05085, 0.07811, 0.10076, 0.1434, 0.23672, 0.36957, 0.59112, 0.96307, 1.58433, 2.6208", \
            "0.05086, 0.07809, 0.10077, 0.1434, 0.23683, 0.36962, 0.59111, 0.96306, 1.58436, 2.6208", \
            "0.05086, 0.07811, 0.10076, 0.1434, 0.23671, 0.36958, 0.59098, 0.96286, 1.58436, 2.6208", \
            "0.05086, 0.07809, 0.10077, 0.1434, 0.23681, 0.36943, 0.59111, 0.96292, 1.58435, 2.6207", \
            "0.05086, 0.07809, 0.10076, 0.14342, 0.23684, 0.36943, 0.59107, 0.96307, 1.58438, 2.6208", \
            "0.05085, 0.07809, 0.10077, 0.14341, 0.23679, 0.36943, 0.59112, 0.96298, 1.58436, 2.6208", \
            "0.05087, 0.07811, 0.10077, 0.14345, 0.23671, 0.36939, 0.59111, 0.96298, 1.5844, 2.6208" \
          );
        }
      }
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
      max_capacitance : 0.6;
      min_capacitance : 0.001;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        sdf_edges : start_edge;
        cell_rise (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.410213, 0.453726, 0.486572, 0.543578, 0.639499, 0.756152, 0.945351, 1.26254, 1.79108, 2.67186", \
            "0.446777, 0.492374, 0.526527, 0.585019, 0.68241, 0.800049, 0.989944, 1.30728, 1.83593, 2.71665", \
            "0.491264, 0.536834, 0.570985, 0.629499, 0.727112, 0.84503, 1.03521, 1.35261, 1.88122, 2.76193", \
            "0.582928, 0.628412, 0.662525, 0.72104, 0.818792, 0.936843, 1.12728, 1.44463, 1.9733, 2.85403", \
            "0.757673, 0.803131, 0.837261, 0.895819, 0.993667, 1.11179, 1.30228, 1.61968, 2.14827, 3.02904", \
            "1.05486, 1.10032, 1.13447, 1.19298, 1.29093, 1.40914, 1.59945, 1.91696, 2.44551, 3.32633", \
            "1.54733, 1.59292, 1.62713, 1.68574, 1.7836, 1.9018, 2.09203, 2.40961, 2.93824, 3.81898" \
          );
        }
        rise_transition (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.063535, 0.09919, 0.131805, 0.189679, 0.295064, 0.441447, 0.694743, 1.13013, 1.86123, 3.08035", \
            "0.062665, 0.098571, 0.131335, 0.18937, 0.295048, 0.441619, 0.694775, 1.13026, 1.86106, 3.08033", \
            "0.062463, 0.098406, 0.131214, 0.189364, 0.294933, 0.44193, 0.694775, 1.13017, 1.86123, 3.08035", \
            "0.062368, 0.098325, 0.131165, 0.189317, 0.294982, 0.441866, 0.69449, 1.13027, 1.8612, 3.08031", \
            "0.062317, 0.098272, 0.1311, 0.189284, 0.29503, 0.44183, 0.69434, 1.13008, 1.86118, 3.08032", \
            "0.062313, 0.098253, 0.13118, 0.18933, 0.29518, 0.44166, 0.69478, 1.13003, 1.86123, 3.08032", \
            "0.06257, 0.09847, 0.1313, 0.18937, 0.29491, 0.44139, 0.69462, 1.13012, 1.86108, 3.08036" \
          );
        }
        cell_fall (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.501387, 0.549144, 0.58318, 0.640373, 0.733261, 0.84143, 1.01234, 1.29479, 1.76391, 2.54466", \
            "0.507362, 0.562312, 0.602313, 0.668245, 0.770786, 0.883958, 1.05695, 1.3398, 1.80891, 2.58969", \
            "0.546481, 0.602561, 0.643502, 0.710894, 0.815224, 0.929279, 1.10259, 1.38557, 1.8547, 2.6354", \
            "0.637453, 0.693905, 0.735166, 0.803106, 0.907888, 1.02209, 1.19542, 1.47835, 1.94747, 2.72822", \
            "0.812252, 0.86873, 0.910004, 0.977886, 1.08265, 1.19679, 1.37011, 1.65304, 2.12214, 2.90293", \
            "1.11176, 1.16812, 1.2092, 1.27712, 1.38186, 1.49606, 1.66941, 1.95239, 2.42144, 3.20232", \
            "1.61352, 1.66982, 1.71099, 1.7788, 1.88363, 1.99794, 2.17138, 2.45445, 2.92366, 3.70441" \
          );
        }
        fall_transition (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.083465, 0.123681, 0.158322, 0.214459, 0.302569, 0.418206, 0.621895, 0.984932, 1.60332, 2.63916", \
            "0.082228, 0.122748, 0.157661, 0.214151, 0.30246, 0.41814, 0.622164, 0.984969, 1.60332, 2.63914", \
            "0.081993, 0.122594, 0.15756, 0.214118, 0.302492, 0.418202, 0.621983, 0.984812, 1.60332, 2.63916", \
            "0.082001, 0.122608, 0.157565, 0.214118, 0.302477, 0.418198, 0.621982, 0.984932, 1.60315, 2.6391", \
            "0.082061, 0.122671, 0.157625, 0.214147, 0.302535, 0.418169, 0.622182, 0.984934, 1.60324, 2.63916", \
            "0.082213, 0.122756, 0.157768, 0.214312, 0.302564, 0.418177, 0.622056, 0.98497, 1.60315, 2.63916", \
            "0.082543, 0.123317, 0.158289, 0.214747, 0.302826, 0.418038, 0.622096, 0.985038, 1.6032, 2.63915" \
          );
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_sense : negative_unate;
        timing_type : preset;
        sdf_edges : start_edge;
        cell_rise (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.67417, 0.73773, 0.78211, 0.85315, 0.96381, 1.08942, 1.28355, 1.60275, 2.13258, 3.01432", \
            "0.71882, 0.78247, 0.82686, 0.89796, 1.00863, 1.13409, 1.32816, 1.64718, 2.17688, 3.05852", \
            "0.76397, 0.82755, 0.87193, 0.94294, 1.05358, 1.17893, 1.3729, 1.6918, 2.22145, 3.1031", \
            "0.85497, 0.91854, 0.96286, 1.0339, 1.1444, 1.26967, 1.46348, 1.78237, 2.31189, 3.1935", \
            "1.03384, 1.09735, 1.14171, 1.21268, 1.32313, 1.44832, 1.64209, 1.9609, 2.49038, 3.3719", \
            "1.34435, 1.40783, 1.4521, 1.52312, 1.63358, 1.75861, 1.95239, 2.27115, 2.80056, 3.6821", \
            "1.96173, 2.00545, 2.03797, 2.09342, 2.18832, 2.30615, 2.49712, 2.81492, 3.34422, 4.22548" \
          );
        }
        rise_transition (delay_template_7x10_1) {
          index_1 ( \
            "0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6" \
          );
          values ( \
            "0.10325, 0.14413, 0.17867, 0.2366, 0.3377, 0.47666, 0.72139, 1.15093, 1.87978, 3.0986", \
            "0.10324, 0.14413, 0.17871, 0.2366, 0.3377, 0.47672, 0.72139, 1.1509, 1.87978, 3.0986", \
            "0.10327, 0.14413, 0.17868, 0.23661, 0.3377, 0.47666, 0.72136, 1.15087, 1.87979, 3.0986", \
            "0.10324, 0.14415, 0.17871, 0.23659, 0.33768, 0.47655, 0.72131, 1.15079, 1.87978, 3.0986", \
            "0.10326, 0.14414, 0.17868, 0.23659, 0.33775, 0.47666, 0.72139, 1.15083, 1.87973, 3.0986", \
            "0.10326, 0.14411, 0.17872, 0.23661, 0.33763, 0.47658, 0.72137, 1.15069, 1.87973, 3.0986", \
            "0.1036, 0.14442, 0.17887, 0.23669, 0.33777, 0.47669, 0.72142, 1.15096, 1.87979, 3.0986" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00346277;
      rise_capacitance : 0.00346229;
      fall_capacitance : 0.00346324;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00158582;
      rise_capacitance : 0.0015856;
      fall_capacitance : 0.00158604;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        sdf_edges : both_edges;
        rise_constraint (constraint_template_9x17_1) {
          index_1 ( \
            "0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.6778, 2.0926, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.068376, 0.118152, 0.167928, 0.217704, 0.26748, 0.317256, 0.416808, 0.51636, 0.76524, 1.01412, 1.263, 1.4704, 1.6778, 1.8852, 2.0926, 2.5074" \
          );
          values ( \
            "0.455788, 0.420586, 0.387139, 0.357327, 0.331787, 0.31067, 0.292637, 0.262256, 0.234847, 0.164244, 0.0946456, 0.0299225, -0.0208444, -0.0696222, -0.116835, -0.162412, -0.250006", \
            "0.520679, 0.485311, 0.451861, 0.422138, 0.39662, 0.375397, 0.357574, 0.32713, 0.299771, 0.230223, 0.160639, 0.0951915, 0.0441276, -0.00486443, -0.0521476, -0.0978864, -0.185418", \
            "0.587125, 0.55174, 0.518435, 0.488616, 0.463123, 0.442061, 0.424, 0.393422, 0.365475, 0.296478, 0.227681, 0.162576, 0.111289, 0.0621265, 0.0148248, -0.0311213, -0.118931", \
            "0.721278, 0.685987, 0.652667, 0.622831, 0.597418, 0.576303, 0.557946, 0.526052, 0.496866, 0.427553, 0.36093, 0.296997, 0.246035, 0.197085, 0.149487, 0.103461, 0.0151436", \
            "0.921078, 0.885666, 0.852335, 0.82275, 0.797164, 0.775398, 0.756043, 0.721736, 0.691228, 0.621398, 0.556105, 0.493923, 0.44377, 0.395141, 0.347818, 0.301932, 0.213394", \
            "1.11564, 1.08045, 1.04733, 1.0179, 0.992128, 0.96956, 0.949302, 0.91309, 0.880956, 0.80928, 0.743359, 0.68147, 0.631648, 0.583399, 0.536123, 0.490147, 0.401333", \
            "1.32628, 1.29146, 1.25871, 1.22915, 1.2027, 1.179, 1.15758, 1.11913, 1.08504, 1.00999, 0.942392, 0.879606, 0.829547, 0.781021, 0.733817, 0.687603, 0.598353", \
            "1.52608, 1.49137, 1.45862, 1.42865, 1.40156, 1.37697, 1.35461, 1.31443, 1.27864, 1.20021, 1.13096, 1.06704, 1.01622, 0.967516, 0.919955, 0.873633, 0.784266", \
            "1.71656, 1.68236, 1.64964, 1.61919, 1.59153, 1.56618, 1.54305, 1.50144, 1.46431, 1.38295, 1.31129, 1.24587, 1.19436, 1.14498, 1.09694, 1.05038, 0.960413" \
          );
        }
        fall_constraint (constraint_template_10x15_1) {
          index_1 ( \
            "0.0186, 0.26748, 0.51636, 0.70302, 0.88968, 1.263, 1.6778, 2.0926, 2.3, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.14304, 0.26748, 0.39192, 0.45414, 0.51636, 0.60969, 0.70302, 0.88968, 1.07634, 1.263, 1.5741, 1.8852, 2.1963, 2.5074" \
          );
          values ( \
            "0.43752, 0.363829, 0.285048, 0.202709, 0.162832, 0.125378, 0.0729232, 0.0241571, -0.0672266, -0.152145, -0.232483, -0.358274, -0.476725, -0.589195, -0.696483", \
            "0.580178, 0.506667, 0.427916, 0.345941, 0.305938, 0.268062, 0.215136, 0.165904, 0.0749842, -0.00977675, -0.0898848, -0.215395, -0.333311, -0.44536, -0.552461", \
            "0.723736, 0.650195, 0.571653, 0.490946, 0.451226, 0.413239, 0.359715, 0.310018, 0.218195, 0.133154, 0.0529175, -0.0727709, -0.190684, -0.302645, -0.409714", \
            "0.83065, 0.757117, 0.678842, 0.59885, 0.559667, 0.521935, 0.468231, 0.418035, 0.325422, 0.23989, 0.159237, 0.0330305, -0.0853198, -0.197576, -0.304765", \
            "0.935571, 0.862045, 0.784245, 0.704969, 0.666193, 0.628693, 0.574871, 0.524265, 0.430864, 0.344523, 0.263362, 0.13656, 0.0177154, -0.0950618, -0.202548", \
            "1.13965, 1.06612, 0.988957, 0.91093, 0.872933, 0.835903, 0.782301, 0.73147, 0.636359, 0.548877, 0.466755, 0.338858, 0.21886, 0.105356, -0.00284018", \
            "1.35955, 1.28583, 1.20968, 1.13294, 1.09548, 1.05921, 1.00598, 0.955307, 0.859767, 0.771182, 0.688111, 0.558631, 0.437954, 0.32355, 0.214361", \
            "1.57137, 1.49818, 1.42293, 1.34747, 1.31075, 1.27501, 1.22279, 1.17246, 1.07697, 0.9877, 0.903766, 0.77317, 0.651099, 0.536009, 0.42581", \
            "1.67363, 1.60062, 1.52566, 1.45076, 1.41434, 1.37886, 1.32702, 1.27697, 1.18166, 1.0923, 1.00807, 0.876772, 0.754233, 0.638526, 0.52814", \
            "1.77362, 1.70063, 1.62607, 1.55173, 1.51552, 1.48039, 1.42882, 1.37916, 1.28395, 1.19458, 1.11005, 0.978273, 0.8551, 0.739, 0.628381" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        sdf_edges : both_edges;
        rise_constraint (constraint_template_17x27_1) {
          index_1 ( \
            "0.0186, 0.26748, 0.39192, 0.51636, 0.6408, 0.76524, 0.88968, 1.01412, 1.13856, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.1963, 2.35185, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.10156, 0.18452, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.57858, 0.6408, 0.70302, 0.76524, 0.82746, 0.88968, 0.9519, 1.01412, 1.07634, 1.13856, 1.20078, 1.263, 1.34077, 1.41855, 1.49633, 1.5741, 1.8852, 2.1963, 2.5074" \
          );
          values ( \
            "-0.063664, -0.031171, 0.00397088, 0.0428463, 0.0723292, 0.0991765, 0.1222, 0.141262, 0.156864, 0.169286, 0.179699, 0.190326, 0.201632, 0.213886, 0.226115, 0.239007, 0.251465, 0.264116, 0.276877, 0.28951, 0.305466, 0.321022, 0.336698, 0.352616, 0.415238, 0.476591, 0.536897", \
            "-0.191535, -0.160303, -0.126788, -0.0871788, -0.0574424, -0.0303922, -0.0067757, 0.0129136, 0.0289892, 0.041801, 0.0519953, 0.0620563, 0.0729755, 0.084753, 0.0969213, 0.10948, 0.122139, 0.134788, 0.147462, 0.160248, 0.176116, 0.19205, 0.208032, 0.223718, 0.286371, 0.347944, 0.408297", \
            "-0.253173, -0.2215, -0.188397, -0.14936, -0.119419, -0.0921588, -0.0684596, -0.0488035, -0.0320409, -0.0188863, -0.00855568, 0.00037925, 0.00974678, 0.0204578, 0.0323268, 0.044388, 0.0568165, 0.0693829, 0.0819591, 0.0946249, 0.110524, 0.126268, 0.142201, 0.157869, 0.220722, 0.282246, 0.342591", \
            "-0.31207, -0.280373, -0.247479, -0.208801, -0.178772, -0.151925, -0.128176, -0.108056, -0.0910399, -0.0768419, -0.0661066, -0.0576313, -0.0501665, -0.0411764, -0.0308171, -0.0193604, -0.00730359, 0.00485904, 0.0170804, 0.0297031, 0.0452592, 0.0611334, 0.0768525, 0.0926717, 0.155245, 0.216841, 0.277189", \
            "-0.366888, -0.335361, -0.303165, -0.265626, -0.236311, -0.209764, -0.186345, -0.165803, -0.148361, -0.133647, -0.121625, -0.112676, -0.106297, -0.0999366, -0.0916245, -0.0813425, -0.0703983, -0.058684, -0.046661, -0.0345087, -0.0189492, -0.00348689, 0.0121723, 0.0277381, 0.0904215, 0.15195, 0.212332", \
            "-0.418706, -0.387873, -0.35592, -0.318942, -0.290212, -0.264175, -0.241209, -0.221186, -0.203985, -0.189467, -0.176638, -0.166256, -0.158971, -0.154187, -0.148613, -0.140464, -0.130705, -0.119967, -0.108506, -0.096539, -0.081796, -0.0663113, -0.0508118, -0.0351579, 0.026734, 0.0882721, 0.148518", \
            "-0.468, -0.436902, -0.405963, -0.369859, -0.341667, -0.316079, -0.293432, -0.273996, -0.256825, -0.241906, -0.229386, -0.218909, -0.211543, -0.205643, -0.201695, -0.195645, -0.187522, -0.177938, -0.167227, -0.156035, -0.141587, -0.126645, -0.111458, -0.0961753, -0.0346927, 0.0264331, 0.0869287", \
            "-0.515348, -0.48522, -0.454313, -0.418684, -0.391095, -0.365818, -0.343804, -0.324568, -0.307723, -0.292956, -0.280331, -0.269537, -0.261547, -0.256344, -0.253314, -0.248209, -0.241458, -0.232859, -0.222957, -0.212435, -0.198432, -0.184053, -0.169207, -0.154193, -0.0937088, -0.0330736, 0.0269564", \
            "-0.561266, -0.531149, -0.500819, -0.46585, -0.438449, -0.413825, -0.392081, -0.373402, -0.357166, -0.342596, -0.329823, -0.319239, -0.310448, -0.304394, -0.301068, -0.298859, -0.29409, -0.287005, -0.277216, -0.267107, -0.253446, -0.239359, -0.22479, -0.210197, -0.150479, -0.0904161, -0.0309478", \
            "-0.605897, -0.576079, -0.545846, -0.511227, -0.48431, -0.459934, -0.438744, -0.420501, -0.404797, -0.390542, -0.378236, -0.367067, -0.358272, -0.351444, -0.347918, -0.346827, -0.343722, -0.337918, -0.329768, -0.320293, -0.307442, -0.293665, -0.279218, -0.264628, -0.205502, -0.145872, -0.086852", \
            "-0.659716, -0.630333, -0.600478, -0.566294, -0.539781, -0.51593, -0.495179, -0.477416, -0.462282, -0.448722, -0.436633, -0.425836, -0.416934, -0.410039, -0.405504, -0.404104, -0.402891, -0.399339, -0.393049, -0.384562, -0.372439, -0.359247, -0.345313, -0.331137, -0.272488, -0.213187, -0.154378", \
            "-0.712105, -0.682956, -0.653343, -0.619364, -0.593134, -0.569809, -0.549497, -0.53243, -0.517648, -0.504785, -0.493123, -0.482692, -0.473478, -0.466979, -0.461652, -0.459583, -0.459943, -0.458182, -0.453678, -0.446406, -0.435267, -0.422768, -0.409425, -0.395613, -0.337658, -0.278891, -0.219972", \
            "-0.762682, -0.734193, -0.704691, -0.671267, -0.645122, -0.622064, -0.602138, -0.585541, -0.571457, -0.558974, -0.547855, -0.537773, -0.529022, -0.521862, -0.516851, -0.513696, -0.514064, -0.514659, -0.51216, -0.506628, -0.496387, -0.484595, -0.471628, -0.458148, -0.401278, -0.342919, -0.284647", \
            "-0.812079, -0.78396, -0.754734, -0.721514, -0.69574, -0.6732, -0.653494, -0.637353, -0.623783, -0.611632, -0.601056, -0.591494, -0.583252, -0.575603, -0.570931, -0.567691, -0.567066, -0.569156, -0.568035, -0.564588, -0.555754, -0.544836, -0.532331, -0.519173, -0.463251, -0.405459, -0.347301", \
            "-0.907711, -0.880365, -0.851534, -0.818655, -0.793511, -0.771083, -0.752021, -0.736602, -0.72384, -0.71284, -0.703555, -0.694718, -0.687335, -0.680815, -0.675217, -0.671458, -0.670664, -0.671935, -0.674551, -0.675105, -0.66988, -0.660832, -0.649404, -0.637268, -0.583297, -0.526446, -0.469173", \
            "-0.953885, -0.926838, -0.898306, -0.865668, -0.840636, -0.818581, -0.799679, -0.784632, -0.772288, -0.761851, -0.752792, -0.744904, -0.737689, -0.731565, -0.725963, -0.722723, -0.722067, -0.721792, -0.725009, -0.72741, -0.724259, -0.716584, -0.706006, -0.694617, -0.641463, -0.585045, -0.52832", \
            "-0.999207, -0.972491, -0.944305, -0.911741, -0.886717, -0.864923, -0.846408, -0.831735, -0.819506, -0.80974, -0.800886, -0.793169, -0.786652, -0.780806, -0.775911, -0.772791, -0.770469, -0.771242, -0.774475, -0.777867, -0.777404, -0.771352, -0.761671, -0.750621, -0.698527, -0.642841, -0.586373" \
          );
        }
        fall_constraint (constraint_template_15x16_1) {
          index_1 ( \
            "0.0186, 0.18452, 0.35044, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.04075, 2.1963, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.0739067, 0.129213, 0.18452, 0.239827, 0.295133, 0.35044, 0.4334, 0.51636, 0.6408, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
          );
          values ( \
            "-0.0373559, -0.00815308, 0.0207777, 0.0496873, 0.0784669, 0.107264, 0.136079, 0.178485, 0.219311, 0.277613, 0.333005, 0.437647, 0.536167, 0.690877, 0.836989, 0.975085", \
            "-0.133003, -0.102507, -0.0726639, -0.0435995, -0.0150788, 0.0135064, 0.0419771, 0.0838541, 0.124301, 0.181797, 0.236775, 0.340297, 0.438012, 0.59065, 0.733718, 0.869686", \
            "-0.227419, -0.196779, -0.166956, -0.137608, -0.108539, -0.0795778, -0.0507502, -0.00876646, 0.0317345, 0.0895423, 0.144394, 0.247983, 0.344857, 0.496664, 0.638773, 0.773363", \
            "-0.319616, -0.28901, -0.259592, -0.230427, -0.201382, -0.172358, -0.143355, -0.10097, -0.0603329, -0.00217635, 0.0528784, 0.156597, 0.253523, 0.404862, 0.546665, 0.680624", \
            "-0.414712, -0.385135, -0.357135, -0.32924, -0.301465, -0.273, -0.244393, -0.202237, -0.161448, -0.103519, -0.0484646, 0.0556487, 0.15286, 0.304289, 0.445843, 0.579697", \
            "-0.497819, -0.469797, -0.444491, -0.419467, -0.393375, -0.366225, -0.338374, -0.296926, -0.256908, -0.199305, -0.144661, -0.0412923, 0.055617, 0.206684, 0.348005, 0.481461", \
            "-0.572459, -0.545489, -0.522348, -0.501208, -0.478057, -0.452993, -0.42652, -0.386254, -0.346773, -0.28998, -0.235881, -0.133314, -0.0369593, 0.113738, 0.254374, 0.387457", \
            "-0.643457, -0.616705, -0.594565, -0.57538, -0.556175, -0.534084, -0.5095, -0.470903, -0.432323, -0.376594, -0.323029, -0.22126, -0.125643, 0.024397, 0.164749, 0.29717", \
            "-0.700292, -0.67402, -0.652406, -0.633946, -0.616694, -0.597487, -0.574963, -0.538417, -0.500914, -0.445911, -0.393052, -0.292251, -0.196918, -0.0476524, 0.092182, 0.224436", \
            "-0.75536, -0.729499, -0.70821, -0.690475, -0.674148, -0.657385, -0.637425, -0.603246, -0.566894, -0.51314, -0.460915, -0.360971, -0.26623, -0.117599, 0.0217164, 0.15352", \
            "-0.809067, -0.783687, -0.762639, -0.745102, -0.729484, -0.714222, -0.697031, -0.665379, -0.630853, -0.578342, -0.52686, -0.427887, -0.333876, -0.186084, -0.0473736, 0.0841408", \
            "-0.861078, -0.836046, -0.815564, -0.798301, -0.783398, -0.769086, -0.753863, -0.725542, -0.692842, -0.641575, -0.591112, -0.493172, -0.399708, -0.252697, -0.114494, 0.0163276", \
            "-0.91219, -0.887292, -0.867567, -0.850637, -0.835616, -0.82219, -0.808211, -0.783358, -0.752647, -0.703297, -0.653744, -0.556955, -0.464312, -0.318156, -0.180571, -0.0500015", \
            "-0.961998, -0.937562, -0.918034, -0.901438, -0.887299, -0.874008, -0.861024, -0.838853, -0.810755, -0.763365, -0.714901, -0.619272, -0.527407, -0.382051, -0.245077, -0.115134", \
            "-1.05856, -1.03511, -1.01607, -1.00051, -0.986842, -0.974459, -0.962629, -0.944343, -0.921557, -0.878992, -0.832956, -0.740153, -0.650114, -0.506602, -0.370784, -0.241939" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00329145;
      rise_capacitance : 0.00328873;
      fall_capacitance : 0.00329417;
      max_transition : 2.5074;
    }
  }
}
