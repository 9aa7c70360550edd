library (anvet_sg13g2_typ_1p20V_25C) {
  comment : "Every timing value and capacitance in this library was measured with ngspice by ANVET at corner typ_1p20V_25C, using the tt models at 1.2 V and 25 C.";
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  default_operating_conditions : typ_1p20V_25C;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  lu_table_template (constraint_template_10x11_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.18452, 0.35044, 0.51636, 0.76524, 1.01412, 1.263, 1.5741, 1.8852, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
    );
  }
  lu_table_template (constraint_template_11x11_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.18452, 0.26748, 0.35044, 0.51636, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
    );
  }
  lu_table_template (constraint_template_11x11_2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.18452, 0.26748, 0.35044, 0.51636, 0.76524, 1.01412, 1.263, 1.5741, 1.8852, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
    );
  }
  lu_table_template (constraint_template_11x12_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.18452, 0.35044, 0.51636, 0.6408, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074" \
    );
  }
  lu_table_template (constraint_template_12x10_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.76524, 1.01412, 1.263, 1.4704, 1.6778, 2.0926, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
    );
  }
  lu_table_template (constraint_template_14x14_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.6408, 0.76524, 1.01412, 1.263, 1.4704, 1.6778, 2.0926, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.06008, 0.10156, 0.14304, 0.18452, 0.239827, 0.295133, 0.35044, 0.4334, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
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
            "0.220319, 0.227628, 0.232704, 0.245239, 0.27445, 0.316378, 0.386796, 0.505308, 0.703326, 1.03343", \
            "0.253712, 0.261016, 0.266094, 0.27863, 0.307834, 0.349762, 0.420175, 0.538796, 0.736648, 1.06678", \
            "0.280447, 0.287745, 0.292831, 0.305376, 0.334562, 0.376497, 0.446885, 0.565525, 0.76343, 1.09354", \
            "0.320398, 0.327688, 0.332768, 0.345298, 0.374499, 0.416417, 0.486776, 0.605453, 0.803379, 1.13346", \
            "0.377163, 0.38449, 0.389595, 0.402135, 0.431322, 0.473233, 0.543549, 0.662122, 0.860188, 1.19013", \
            "0.457206, 0.46451, 0.469602, 0.482108, 0.5112, 0.553097, 0.623398, 0.741992, 0.940029, 1.27", \
            "0.569555, 0.576493, 0.58133, 0.593522, 0.622349, 0.664083, 0.734353, 0.852891, 1.05089, 1.38087" \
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
            "0.020604, 0.0315893, 0.0403807, 0.0596477, 0.103129, 0.164761, 0.267631, 0.440322, 0.728237, 1.20753", \
            "0.0206247, 0.0315958, 0.0403853, 0.0596708, 0.103134, 0.164771, 0.267624, 0.440197, 0.728343, 1.20736", \
            "0.0206142, 0.0315802, 0.0403819, 0.0596653, 0.103136, 0.164769, 0.267615, 0.440351, 0.728258, 1.20754", \
            "0.0206556, 0.0316047, 0.0404034, 0.0596715, 0.103108, 0.164756, 0.267613, 0.440208, 0.72818, 1.20752", \
            "0.020651, 0.031623, 0.040418, 0.05967, 0.103139, 0.164698, 0.267512, 0.440347, 0.728606, 1.2075", \
            "0.020755, 0.031727, 0.040483, 0.059712, 0.103146, 0.164771, 0.267634, 0.440317, 0.727906, 1.20733", \
            "0.021161, 0.032277, 0.040947, 0.059974, 0.103231, 0.164821, 0.267652, 0.440289, 0.728381, 1.20735" \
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
            "0.187214, 0.194819, 0.20094, 0.213398, 0.238408, 0.272485, 0.328861, 0.42358, 0.581306, 0.844072", \
            "0.220685, 0.22829, 0.234409, 0.246865, 0.27188, 0.305962, 0.362337, 0.457039, 0.614792, 0.877461", \
            "0.247185, 0.254791, 0.260911, 0.273365, 0.298381, 0.332465, 0.388845, 0.483565, 0.6413, 0.904052", \
            "0.28574, 0.293339, 0.299463, 0.311928, 0.336935, 0.371008, 0.427452, 0.522027, 0.679851, 0.942613", \
            "0.338885, 0.346481, 0.352598, 0.365058, 0.390085, 0.424171, 0.480597, 0.575065, 0.732876, 0.995687", \
            "0.408761, 0.416338, 0.422459, 0.434925, 0.459953, 0.494038, 0.550433, 0.645005, 0.802847, 1.06553", \
            "0.498478, 0.506045, 0.512177, 0.524634, 0.549656, 0.583734, 0.640185, 0.734826, 0.89252, 1.15527" \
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
            "0.0170704, 0.025857, 0.0333362, 0.0484151, 0.0805053, 0.125969, 0.202163, 0.330823, 0.544791, 0.900309", \
            "0.0170656, 0.0258362, 0.033329, 0.048417, 0.0804991, 0.125968, 0.202158, 0.33087, 0.544907, 0.900231", \
            "0.0170656, 0.0258497, 0.0333313, 0.0483964, 0.0805347, 0.125969, 0.202179, 0.330843, 0.544902, 0.900353", \
            "0.0170718, 0.025836, 0.0333302, 0.0484043, 0.0804763, 0.125876, 0.202285, 0.33098, 0.544911, 0.900335", \
            "0.017075, 0.025843, 0.033331, 0.048421, 0.080559, 0.12596, 0.202033, 0.33072, 0.544354, 0.900116", \
            "0.017081, 0.025848, 0.033337, 0.048375, 0.080455, 0.125953, 0.20219, 0.331004, 0.544021, 0.900052", \
            "0.017046, 0.025815, 0.033303, 0.048372, 0.08053, 0.125881, 0.202251, 0.330967, 0.544657, 0.900206" \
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
            "0.283852, 0.288601, 0.292782, 0.303642, 0.327636, 0.361216, 0.417348, 0.51177, 0.669328, 0.932096", \
            "0.317008, 0.321753, 0.325936, 0.336803, 0.360794, 0.394376, 0.450503, 0.544918, 0.702484, 0.96524", \
            "0.345747, 0.350505, 0.354685, 0.365544, 0.389539, 0.423106, 0.479246, 0.573653, 0.731254, 0.99399", \
            "0.388644, 0.393392, 0.398666, 0.411135, 0.436155, 0.470241, 0.526646, 0.621502, 0.778988, 1.04186", \
            "0.476659, 0.484079, 0.490182, 0.502647, 0.527646, 0.561744, 0.618182, 0.712916, 0.870616, 1.13336", \
            "0.602772, 0.610112, 0.616183, 0.628601, 0.653573, 0.687653, 0.744034, 0.838867, 0.996409, 1.25919", \
            "0.771023, 0.778243, 0.78423, 0.79657, 0.821495, 0.855543, 0.911903, 1.0066, 1.16434, 1.4271" \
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
            "0.02018, 0.0294168, 0.036212, 0.0502918, 0.0815656, 0.126492, 0.202523, 0.330916, 0.544659, 0.900301", \
            "0.020174, 0.0294232, 0.0362156, 0.0502964, 0.081554, 0.126492, 0.202506, 0.330912, 0.544662, 0.900157", \
            "0.0201806, 0.0294219, 0.0362126, 0.0502407, 0.0815511, 0.12646, 0.202506, 0.330919, 0.544698, 0.900273", \
            "0.0201944, 0.0294267, 0.0362162, 0.0502857, 0.0815666, 0.12647, 0.202508, 0.330903, 0.544677, 0.900194", \
            "0.020187, 0.029436, 0.036216, 0.050309, 0.081459, 0.126448, 0.202309, 0.330993, 0.544913, 0.900379", \
            "0.020239, 0.029465, 0.03626, 0.050297, 0.081589, 0.126548, 0.20248, 0.330905, 0.544588, 0.900268", \
            "0.020281, 0.029517, 0.036311, 0.05036, 0.081584, 0.126481, 0.202496, 0.330937, 0.544758, 0.900227" \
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
            "0.124216, 0.141668, 0.154693, 0.176488, 0.213571, 0.258659, 0.330508, 0.450162, 0.648483, 0.978741", \
            "0.1577, 0.175146, 0.188167, 0.209957, 0.247034, 0.292119, 0.363964, 0.48363, 0.681883, 1.01224", \
            "0.1842, 0.201649, 0.21467, 0.236456, 0.273523, 0.318604, 0.390446, 0.510117, 0.708383, 1.03873", \
            "0.222738, 0.240187, 0.253218, 0.275012, 0.312065, 0.357155, 0.429066, 0.548666, 0.746839, 1.07726", \
            "0.27585, 0.293305, 0.306342, 0.328142, 0.365222, 0.410296, 0.482234, 0.601519, 0.800122, 1.13043", \
            "0.345809, 0.363192, 0.376208, 0.397998, 0.435082, 0.480176, 0.552076, 0.671735, 0.869886, 1.2003", \
            "0.435792, 0.453064, 0.466005, 0.487675, 0.524675, 0.569763, 0.641676, 0.761295, 0.959531, 1.28992" \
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
            "0.0233546, 0.0367164, 0.0485951, 0.070927, 0.113201, 0.171715, 0.271423, 0.442876, 0.730182, 1.20937", \
            "0.0233791, 0.0367254, 0.0485815, 0.0709157, 0.113187, 0.171712, 0.271425, 0.442926, 0.730463, 1.20972", \
            "0.02335, 0.0367281, 0.0485696, 0.070905, 0.113229, 0.171713, 0.271403, 0.442895, 0.730444, 1.20953", \
            "0.0233641, 0.036738, 0.0485968, 0.0709416, 0.113168, 0.171546, 0.271524, 0.443309, 0.730637, 1.20945", \
            "0.0233741, 0.036765, 0.048634, 0.070969, 0.113301, 0.171685, 0.271327, 0.442948, 0.730466, 1.20973", \
            "0.023259, 0.036703, 0.048581, 0.07098, 0.113222, 0.171704, 0.271567, 0.443218, 0.730002, 1.2097", \
            "0.02324, 0.036563, 0.048404, 0.070774, 0.113163, 0.171549, 0.271531, 0.443023, 0.730735, 1.20971" \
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
            "0.143394, 0.164383, 0.179748, 0.204303, 0.24264, 0.284058, 0.344794, 0.441311, 0.599796, 0.862897", \
            "0.176749, 0.197755, 0.213128, 0.237679, 0.276035, 0.317453, 0.378198, 0.474722, 0.633161, 0.896339", \
            "0.203509, 0.224503, 0.239858, 0.264406, 0.30276, 0.344191, 0.404947, 0.501459, 0.659946, 0.923064", \
            "0.243421, 0.264409, 0.279752, 0.304304, 0.342674, 0.384132, 0.444898, 0.54144, 0.69994, 0.963034", \
            "0.300314, 0.321257, 0.336556, 0.361067, 0.399461, 0.440944, 0.501744, 0.598254, 0.756804, 1.02003", \
            "0.379952, 0.401032, 0.416394, 0.440942, 0.479389, 0.52091, 0.58175, 0.678349, 0.836913, 1.1", \
            "0.488717, 0.511136, 0.527142, 0.552289, 0.591193, 0.632889, 0.69386, 0.790525, 0.949127, 1.21223" \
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
            "0.0314374, 0.0456402, 0.0571001, 0.0768107, 0.108572, 0.148917, 0.217699, 0.340381, 0.551144, 0.905562", \
            "0.0315105, 0.0456753, 0.0571381, 0.0768611, 0.108603, 0.148893, 0.217598, 0.340287, 0.550988, 0.905731", \
            "0.0314772, 0.0456671, 0.0571499, 0.0768818, 0.108638, 0.148919, 0.217836, 0.340469, 0.551118, 0.905532", \
            "0.0315804, 0.0458037, 0.0572862, 0.0769935, 0.108685, 0.148991, 0.217861, 0.340303, 0.551201, 0.905567", \
            "0.031728, 0.045941, 0.057416, 0.077124, 0.10881, 0.149019, 0.217547, 0.340486, 0.551076, 0.905851", \
            "0.033044, 0.046979, 0.058287, 0.077754, 0.109214, 0.149293, 0.218107, 0.340442, 0.550671, 0.905682", \
            "0.038172, 0.051482, 0.062148, 0.080696, 0.11109, 0.150396, 0.218676, 0.340588, 0.551555, 0.905719" \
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
            "0.202131, 0.224958, 0.241398, 0.267579, 0.309356, 0.357375, 0.4309, 0.550952, 0.74965, 1.08021", \
            "0.235293, 0.258108, 0.274552, 0.300734, 0.342508, 0.390531, 0.464055, 0.584105, 0.782801, 1.11337", \
            "0.264028, 0.28686, 0.303298, 0.329471, 0.371245, 0.419263, 0.492797, 0.612848, 0.811538, 1.14212", \
            "0.323335, 0.340432, 0.35303, 0.37408, 0.414118, 0.462132, 0.53566, 0.655722, 0.854403, 1.185", \
            "0.414622, 0.431836, 0.444481, 0.465563, 0.501715, 0.546512, 0.618413, 0.738079, 0.936334, 1.26665", \
            "0.54004, 0.557551, 0.570324, 0.591497, 0.627699, 0.672503, 0.744324, 0.86386, 1.06213, 1.39257", \
            "0.707059, 0.725111, 0.738101, 0.759465, 0.795739, 0.84054, 0.912334, 1.03204, 1.23041, 1.56065" \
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
            "0.0354897, 0.0511539, 0.0637545, 0.0861439, 0.12708, 0.183067, 0.280079, 0.448609, 0.735006, 1.21385", \
            "0.0354865, 0.0511471, 0.0637403, 0.0861529, 0.127102, 0.183068, 0.279936, 0.448609, 0.735051, 1.21385", \
            "0.0355055, 0.0511756, 0.0637144, 0.0861193, 0.127104, 0.183049, 0.279967, 0.448608, 0.735177, 1.21388", \
            "0.0355502, 0.0511897, 0.0637743, 0.0861691, 0.127097, 0.183077, 0.279974, 0.448614, 0.735074, 1.21388", \
            "0.035672, 0.051279, 0.063904, 0.086257, 0.127069, 0.18302, 0.279688, 0.448606, 0.735217, 1.21405", \
            "0.035983, 0.051605, 0.064097, 0.086455, 0.127265, 0.183195, 0.279936, 0.448284, 0.734994, 1.21388", \
            "0.036744, 0.052181, 0.064678, 0.086857, 0.127518, 0.183288, 0.280021, 0.448611, 0.734882, 1.21357" \
          );
        }
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.00374838;
      rise_capacitance : 0.00374773;
      fall_capacitance : 0.00374903;
      max_transition : 2.5074;
    }
    pin (D) {
      direction : input;
      nextstate_type : data;
      capacitance : 0.00171948;
      rise_capacitance : 0.00171877;
      fall_capacitance : 0.0017202;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        sdf_edges : both_edges;
        rise_constraint (constraint_template_11x11_1) {
          index_1 ( \
            "0.0186, 0.18452, 0.26748, 0.35044, 0.51636, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
          );
          values ( \
            "0.116607, 0.0997801, 0.089023, 0.0815629, 0.0661853, 0.055218, 0.0459875, 0.023544, 0.00583638, -0.0173639, -0.0358403", \
            "0.179619, 0.162549, 0.151832, 0.144097, 0.127597, 0.115817, 0.10602, 0.0827549, 0.064572, 0.0408441, 0.0218795", \
            "0.208368, 0.191756, 0.180359, 0.172068, 0.154562, 0.14206, 0.131753, 0.107675, 0.0891014, 0.0650353, 0.0457913", \
            "0.234023, 0.217263, 0.205399, 0.196688, 0.178207, 0.165039, 0.154507, 0.129309, 0.110298, 0.0858363, 0.0664778", \
            "0.277695, 0.260615, 0.248017, 0.23856, 0.218338, 0.20396, 0.192313, 0.165725, 0.145822, 0.120647, 0.100934", \
            "0.331362, 0.313741, 0.300375, 0.29013, 0.267892, 0.252136, 0.239345, 0.210524, 0.189278, 0.162786, 0.142458", \
            "0.376059, 0.357777, 0.343892, 0.333071, 0.309437, 0.292494, 0.278917, 0.248285, 0.225655, 0.198033, 0.177054", \
            "0.414274, 0.395761, 0.381495, 0.370145, 0.345224, 0.327586, 0.313187, 0.280923, 0.257435, 0.228825, 0.207348", \
            "0.46903, 0.449907, 0.435154, 0.423328, 0.396817, 0.377984, 0.362658, 0.32839, 0.303616, 0.273263, 0.250923", \
            "0.515806, 0.496161, 0.481016, 0.468666, 0.441262, 0.421281, 0.405426, 0.369053, 0.343217, 0.311783, 0.28872", \
            "0.556449, 0.53671, 0.521206, 0.5086, 0.479966, 0.45942, 0.442773, 0.405268, 0.378208, 0.346171, 0.322398" \
          );
        }
        fall_constraint (constraint_template_11x12_1) {
          index_1 ( \
            "0.0186, 0.18452, 0.35044, 0.51636, 0.6408, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.70302, 0.88968, 1.263, 1.8852, 2.5074" \
          );
          values ( \
            "0.119343, 0.100117, 0.0827367, 0.0686343, 0.0367926, 0.0128595, -0.00672488, -0.0309866, -0.0518996, -0.0861897, -0.13075, -0.166853", \
            "0.188918, 0.169756, 0.152629, 0.138744, 0.107105, 0.0828998, 0.0630494, 0.0377683, 0.016799, -0.0183191, -0.0636447, -0.100072", \
            "0.248727, 0.229897, 0.213071, 0.199266, 0.167729, 0.14349, 0.123333, 0.0979229, 0.0764079, 0.040879, -0.0052503, -0.0422265", \
            "0.297562, 0.2789, 0.262271, 0.248586, 0.21732, 0.193307, 0.173172, 0.147795, 0.126247, 0.0904979, 0.043835, 0.00660474", \
            "0.329204, 0.310469, 0.293936, 0.280279, 0.249297, 0.225436, 0.205425, 0.180077, 0.158598, 0.122849, 0.0760885, 0.0385954", \
            "0.357631, 0.338916, 0.322386, 0.308758, 0.277966, 0.254351, 0.234464, 0.209223, 0.187735, 0.151987, 0.105128, 0.0675213", \
            "0.408263, 0.3892, 0.372565, 0.358882, 0.328604, 0.305249, 0.285757, 0.260653, 0.239511, 0.203955, 0.15718, 0.119487", \
            "0.45225, 0.433225, 0.416442, 0.402589, 0.372155, 0.349309, 0.329979, 0.305414, 0.284296, 0.249255, 0.202523, 0.164891", \
            "0.516823, 0.497384, 0.480244, 0.466063, 0.435271, 0.412757, 0.393969, 0.369915, 0.349263, 0.314569, 0.268596, 0.231227", \
            "0.573714, 0.553738, 0.53612, 0.521395, 0.49025, 0.46756, 0.449403, 0.425668, 0.405587, 0.371495, 0.326149, 0.289178", \
            "0.624727, 0.604575, 0.586615, 0.57131, 0.539036, 0.516421, 0.498299, 0.475227, 0.455342, 0.421896, 0.377307, 0.340688" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        sdf_edges : both_edges;
        rise_constraint (constraint_template_14x14_1) {
          index_1 ( \
            "0.0186, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.6408, 0.76524, 1.01412, 1.263, 1.4704, 1.6778, 2.0926, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.06008, 0.10156, 0.14304, 0.18452, 0.239827, 0.295133, 0.35044, 0.4334, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
          );
          values ( \
            "-0.0419502, -0.0320777, -0.0257767, -0.0215626, -0.0181535, -0.0141522, -0.0104999, -0.00707463, -0.002611, 0.00163007, 0.0180789, 0.0317069, 0.0507478, 0.066661", \
            "-0.0863604, -0.0766724, -0.0707479, -0.0664147, -0.063036, -0.0588693, -0.0551778, -0.0518128, -0.0471269, -0.0426303, -0.0259459, -0.0122948, 0.00734407, 0.02354", \
            "-0.102453, -0.0936359, -0.0883605, -0.0846531, -0.0815554, -0.0776264, -0.0741576, -0.0708476, -0.0662506, -0.0618972, -0.0454052, -0.0315124, -0.0120669, 0.00430389", \
            "-0.115448, -0.107336, -0.102886, -0.0998518, -0.0969983, -0.0933598, -0.0899907, -0.0868058, -0.0824116, -0.0780876, -0.061788, -0.0482299, -0.0288648, -0.012554", \
            "-0.135987, -0.128499, -0.126182, -0.124807, -0.122876, -0.119719, -0.116572, -0.113499, -0.109334, -0.105262, -0.0893125, -0.0757986, -0.0567381, -0.0406255", \
            "-0.152384, -0.145062, -0.143933, -0.144742, -0.143733, -0.14126, -0.138659, -0.135931, -0.131864, -0.127981, -0.111902, -0.0987165, -0.0796981, -0.0636604", \
            "-0.166078, -0.158864, -0.158238, -0.16067, -0.161183, -0.159656, -0.157593, -0.154996, -0.151321, -0.147516, -0.131855, -0.118547, -0.0995893, -0.0835828", \
            "-0.177709, -0.170809, -0.170482, -0.173934, -0.175798, -0.175603, -0.174173, -0.171945, -0.168675, -0.164937, -0.149633, -0.136263, -0.117366, -0.101391", \
            "-0.197338, -0.190726, -0.190879, -0.19529, -0.199484, -0.202033, -0.202194, -0.200812, -0.198326, -0.195255, -0.1807, -0.167527, -0.148775, -0.132899", \
            "-0.213019, -0.206789, -0.207508, -0.212424, -0.217789, -0.222905, -0.224975, -0.224764, -0.223131, -0.220438, -0.207127, -0.194307, -0.175695, -0.159999", \
            "-0.224036, -0.218109, -0.219273, -0.224791, -0.230613, -0.237129, -0.24091, -0.241956, -0.241158, -0.238981, -0.226677, -0.214143, -0.195723, -0.180095", \
            "-0.233435, -0.22801, -0.229569, -0.235293, -0.241636, -0.249198, -0.254448, -0.256785, -0.257064, -0.255648, -0.244351, -0.232104, -0.213876, -0.198413", \
            "-0.249372, -0.24489, -0.247025, -0.253716, -0.260618, -0.269197, -0.276484, -0.28136, -0.284225, -0.284455, -0.275724, -0.264323, -0.246744, -0.231554", \
            "-0.261765, -0.257796, -0.260966, -0.268472, -0.275878, -0.285332, -0.293759, -0.300426, -0.306079, -0.308159, -0.30234, -0.292091, -0.275233, -0.260375" \
          );
        }
        fall_constraint (constraint_template_12x10_1) {
          index_1 ( \
            "0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.76524, 1.01412, 1.263, 1.4704, 1.6778, 2.0926, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.08082, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
          );
          values ( \
            "-0.0227809, -0.00116865, 0.0160179, 0.0412561, 0.0605859, 0.0763959, 0.113362, 0.141501, 0.179724, 0.211526", \
            "-0.0749609, -0.0525156, -0.0351963, -0.00979934, 0.00972939, 0.0256777, 0.0626844, 0.091085, 0.129722, 0.161916", \
            "-0.113651, -0.0928402, -0.0763522, -0.0516127, -0.0324938, -0.0170043, 0.0197312, 0.0483585, 0.0872676, 0.119951", \
            "-0.141903, -0.12348, -0.108185, -0.0846862, -0.0661836, -0.0509165, -0.0148702, 0.013398, 0.051989, 0.0845318", \
            "-0.164347, -0.148315, -0.134453, -0.112385, -0.0943979, -0.0797249, -0.0445076, -0.0166792, 0.0217069, 0.0540619", \
            "-0.198821, -0.187588, -0.176652, -0.157482, -0.141306, -0.127546, -0.0942015, -0.0675368, -0.0299835, 0.00203646", \
            "-0.225651, -0.218456, -0.210444, -0.194477, -0.179915, -0.167346, -0.136084, -0.110353, -0.0738505, -0.0421778", \
            "-0.248223, -0.244405, -0.239073, -0.225878, -0.212933, -0.201507, -0.17232, -0.147626, -0.112291, -0.0811916", \
            "-0.264699, -0.262945, -0.25977, -0.248937, -0.237275, -0.226774, -0.199336, -0.175815, -0.141165, -0.110756", \
            "-0.27952, -0.279764, -0.27868, -0.27021, -0.259832, -0.250073, -0.224362, -0.201829, -0.168004, -0.137883", \
            "-0.306052, -0.309298, -0.311992, -0.30758, -0.299724, -0.291916, -0.269528, -0.248897, -0.216961, -0.187722", \
            "-0.329125, -0.334927, -0.34074, -0.340546, -0.334921, -0.328698, -0.309425, -0.290559, -0.260363, -0.232166" \
          );
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.00376508;
      rise_capacitance : 0.00376403;
      fall_capacitance : 0.00376613;
      max_transition : 2.5074;
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        sdf_edges : both_edges;
        rise_constraint (constraint_template_10x11_1) {
          index_1 ( \
            "0.0186, 0.18452, 0.35044, 0.51636, 0.76524, 1.01412, 1.263, 1.5741, 1.8852, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
          );
          values ( \
            "0.125886, 0.109036, 0.0982856, 0.0908508, 0.075676, 0.0646034, 0.0553897, 0.033285, 0.0153761, -0.00780915, -0.0262956", \
            "0.184855, 0.167839, 0.156967, 0.14932, 0.133366, 0.121984, 0.112533, 0.0898146, 0.0719531, 0.0485234, 0.029743", \
            "0.236239, 0.219349, 0.207838, 0.199513, 0.182232, 0.170031, 0.159942, 0.13639, 0.118232, 0.0945509, 0.0756449", \
            "0.279254, 0.262192, 0.250076, 0.241148, 0.222506, 0.209484, 0.198829, 0.174234, 0.155602, 0.131685, 0.112608", \
            "0.333963, 0.316661, 0.303927, 0.294459, 0.274278, 0.260055, 0.248629, 0.222477, 0.202862, 0.177965, 0.158638", \
            "0.381849, 0.364134, 0.350996, 0.341053, 0.319779, 0.304553, 0.292523, 0.264851, 0.2444, 0.218608, 0.198786", \
            "0.424814, 0.407103, 0.393668, 0.383337, 0.360854, 0.345128, 0.332276, 0.30376, 0.282463, 0.255957, 0.235546", \
            "0.474366, 0.456344, 0.442636, 0.43189, 0.408656, 0.392184, 0.378726, 0.348883, 0.32685, 0.299136, 0.278383", \
            "0.520022, 0.501759, 0.487833, 0.476771, 0.452801, 0.435596, 0.421725, 0.390703, 0.367858, 0.339815, 0.318461", \
            "0.603273, 0.584874, 0.570607, 0.559205, 0.533794, 0.515736, 0.501072, 0.468321, 0.444243, 0.414852, 0.392653" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        sdf_edges : both_edges;
        rise_constraint (constraint_template_11x11_2) {
          index_1 ( \
            "0.0186, 0.18452, 0.26748, 0.35044, 0.51636, 0.76524, 1.01412, 1.263, 1.5741, 1.8852, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
          );
          values ( \
            "-0.1005, -0.0869645, -0.0790137, -0.0728977, -0.0599886, -0.0503236, -0.04225, -0.0226875, -0.007125, 0.0136458, 0.0309167", \
            "-0.158751, -0.145256, -0.136845, -0.13052, -0.116773, -0.106667, -0.0982347, -0.078466, -0.0630306, -0.0419368, -0.0245097", \
            "-0.185096, -0.171356, -0.162691, -0.156103, -0.141834, -0.131365, -0.122688, -0.102804, -0.0872948, -0.0659758, -0.0486568", \
            "-0.208338, -0.194316, -0.18536, -0.178472, -0.163882, -0.153253, -0.144531, -0.124357, -0.1086, -0.0875966, -0.0699264", \
            "-0.248511, -0.234343, -0.224757, -0.217503, -0.202064, -0.190943, -0.18189, -0.161112, -0.145333, -0.124083, -0.106833", \
            "-0.299513, -0.284721, -0.274637, -0.267009, -0.250688, -0.238898, -0.229593, -0.207826, -0.191517, -0.170165, -0.152602", \
            "-0.343078, -0.328475, -0.317982, -0.3101, -0.293169, -0.28109, -0.271199, -0.249066, -0.23235, -0.210472, -0.192671", \
            "-0.382207, -0.367534, -0.356974, -0.349027, -0.331759, -0.319251, -0.308957, -0.286333, -0.269332, -0.247253, -0.22929", \
            "-0.426776, -0.412043, -0.401301, -0.39305, -0.375501, -0.362915, -0.352518, -0.329488, -0.312007, -0.289604, -0.271644", \
            "-0.467256, -0.452722, -0.442057, -0.433763, -0.415934, -0.403269, -0.392768, -0.369334, -0.351872, -0.329145, -0.311188", \
            "-0.540446, -0.526122, -0.515557, -0.507253, -0.489476, -0.476616, -0.466172, -0.442367, -0.424885, -0.402172, -0.383885" \
          );
        }
      }
    }
  }
}
