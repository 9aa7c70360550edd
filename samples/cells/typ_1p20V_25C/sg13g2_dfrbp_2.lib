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
      "0.0186, 0.18452, 0.35044, 0.51636, 0.6408, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
    );
  }
  lu_table_template (constraint_template_11x11_3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.18452, 0.26748, 0.35044, 0.51636, 0.76524, 1.01412, 1.263, 1.5741, 1.8852, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
    );
  }
  lu_table_template (constraint_template_12x11_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.76524, 1.01412, 1.263, 1.4704, 1.6778, 2.0926, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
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
            "0.11659, 0.0997522, 0.0890099, 0.0815509, 0.0661586, 0.0552056, 0.0459813, 0.0235276, 0.00582046, -0.0173457, -0.0358588", \
            "0.179602, 0.16274, 0.151816, 0.144089, 0.127592, 0.115805, 0.106008, 0.0827347, 0.0645531, 0.0408336, 0.0219336", \
            "0.208363, 0.191733, 0.180345, 0.172051, 0.154558, 0.142049, 0.131755, 0.107667, 0.0890462, 0.0650116, 0.0458116", \
            "0.234009, 0.217242, 0.205387, 0.19667, 0.178188, 0.165022, 0.154506, 0.129282, 0.110284, 0.0858171, 0.0664645", \
            "0.277688, 0.260597, 0.248007, 0.238547, 0.218333, 0.203947, 0.192369, 0.165698, 0.145811, 0.12063, 0.100915", \
            "0.331358, 0.313717, 0.300368, 0.290104, 0.26789, 0.252126, 0.239358, 0.210509, 0.189266, 0.162765, 0.142439", \
            "0.376051, 0.357758, 0.343885, 0.333048, 0.309434, 0.292502, 0.278909, 0.248275, 0.225644, 0.198014, 0.177034", \
            "0.414404, 0.395743, 0.381476, 0.370129, 0.345215, 0.327574, 0.313099, 0.280895, 0.257421, 0.228801, 0.207269", \
            "0.469033, 0.449878, 0.435134, 0.423225, 0.396825, 0.377973, 0.362657, 0.328384, 0.303379, 0.273245, 0.250901", \
            "0.515807, 0.496134, 0.480985, 0.468759, 0.441268, 0.421359, 0.405426, 0.369043, 0.3432, 0.311761, 0.288893", \
            "0.556467, 0.536672, 0.521169, 0.508567, 0.480136, 0.459403, 0.442784, 0.405246, 0.378184, 0.346138, 0.322376" \
          );
        }
        fall_constraint (constraint_template_11x11_2) {
          index_1 ( \
            "0.0186, 0.18452, 0.35044, 0.51636, 0.6408, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.06008, 0.10156, 0.14304, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
          );
          values ( \
            "0.119452, 0.100216, 0.0828388, 0.0687424, 0.0368989, 0.0129633, -0.00661839, -0.0517835, -0.0860535, -0.130845, -0.166717", \
            "0.189256, 0.16986, 0.152679, 0.138742, 0.107272, 0.0830148, 0.0631617, 0.0169164, -0.0181894, -0.0635666, -0.0999254", \
            "0.248816, 0.22999, 0.213169, 0.199381, 0.167841, 0.143586, 0.123449, 0.0765276, 0.0410075, -0.00511193, -0.0420754", \
            "0.297642, 0.278988, 0.262367, 0.248694, 0.217521, 0.193419, 0.17329, 0.126381, 0.0906354, 0.0439694, 0.00676484", \
            "0.329282, 0.310556, 0.29403, 0.280387, 0.24941, 0.225553, 0.205539, 0.158731, 0.122989, 0.0762388, 0.0387569", \
            "0.357708, 0.339, 0.322478, 0.308865, 0.278084, 0.254472, 0.234573, 0.187866, 0.152129, 0.105294, 0.0676863", \
            "0.40834, 0.389275, 0.372648, 0.358985, 0.328497, 0.305345, 0.285881, 0.23965, 0.2041, 0.157349, 0.119661", \
            "0.452312, 0.433291, 0.416523, 0.402688, 0.372269, 0.349433, 0.330142, 0.284435, 0.249323, 0.202929, 0.165103", \
            "0.516879, 0.497441, 0.480316, 0.466155, 0.435383, 0.412888, 0.394102, 0.349412, 0.314725, 0.268784, 0.231417", \
            "0.57377, 0.553776, 0.536222, 0.52165, 0.490134, 0.467693, 0.449542, 0.405738, 0.371658, 0.326147, 0.289371", \
            "0.624778, 0.604622, 0.586663, 0.571389, 0.539148, 0.516552, 0.498447, 0.455677, 0.422066, 0.377498, 0.34089" \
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
            "-0.041932, -0.0321957, -0.0259159, -0.0216997, -0.0182955, -0.0142914, -0.0106631, -0.00720514, -0.00276111, 0.00148167, 0.0179255, 0.0315545, 0.0505898, 0.0664601", \
            "-0.0864957, -0.0768101, -0.0707744, -0.0665635, -0.0632237, -0.0590107, -0.0553155, -0.0519657, -0.0472794, -0.042783, -0.0261054, -0.0122039, 0.00718555, 0.0233788", \
            "-0.102622, -0.093818, -0.0884678, -0.084809, -0.0817326, -0.0777855, -0.0743089, -0.0710152, -0.0664088, -0.0620577, -0.0455451, -0.0316708, -0.0122338, 0.00414215", \
            "-0.115658, -0.107552, -0.103079, -0.100051, -0.0971682, -0.0935297, -0.0901813, -0.0869913, -0.082587, -0.0782591, -0.0620163, -0.0483901, -0.0290108, -0.0126956", \
            "-0.136238, -0.128902, -0.126458, -0.125023, -0.123085, -0.119885, -0.116746, -0.113693, -0.109518, -0.105442, -0.0894965, -0.0758224, -0.0569114, -0.0407909", \
            "-0.152629, -0.145354, -0.144249, -0.144974, -0.143975, -0.141467, -0.138848, -0.136119, -0.132053, -0.128166, -0.112321, -0.0988948, -0.079878, -0.0638242", \
            "-0.166311, -0.159301, -0.15858, -0.160985, -0.161445, -0.159852, -0.157755, -0.155211, -0.151512, -0.147653, -0.132049, -0.118657, -0.0996977, -0.0836785", \
            "-0.177983, -0.17112, -0.17082, -0.174285, -0.176111, -0.175848, -0.174417, -0.172337, -0.168884, -0.165135, -0.149812, -0.136454, -0.117552, -0.101568", \
            "-0.197619, -0.191057, -0.191244, -0.195747, -0.199866, -0.202311, -0.202406, -0.20106, -0.198544, -0.195458, -0.180909, -0.16773, -0.148971, -0.133085", \
            "-0.213325, -0.207119, -0.207863, -0.212973, -0.218201, -0.223238, -0.225261, -0.225035, -0.223361, -0.220675, -0.207336, -0.194381, -0.175894, -0.160192", \
            "-0.224123, -0.218556, -0.219595, -0.225192, -0.231026, -0.237377, -0.241091, -0.242226, -0.241398, -0.239202, -0.226887, -0.214274, -0.19592, -0.180281", \
            "-0.23392, -0.228408, -0.229925, -0.235885, -0.242047, -0.249548, -0.254835, -0.257077, -0.257338, -0.255874, -0.244583, -0.232312, -0.21409, -0.198606", \
            "-0.249634, -0.245199, -0.247297, -0.254112, -0.260921, -0.269598, -0.276898, -0.281719, -0.284513, -0.284705, -0.275939, -0.264537, -0.246959, -0.231762", \
            "-0.262054, -0.258206, -0.261296, -0.268838, -0.276287, -0.285851, -0.294145, -0.300837, -0.306391, -0.308422, -0.302557, -0.292296, -0.275498, -0.2607" \
          );
        }
        fall_constraint (constraint_template_12x11_1) {
          index_1 ( \
            "0.0186, 0.14304, 0.26748, 0.39192, 0.51636, 0.76524, 1.01412, 1.263, 1.4704, 1.6778, 2.0926, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.08082, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.8852, 2.5074" \
          );
          values ( \
            "-0.0230247, -0.00124576, 0.0159521, 0.0296931, 0.0411868, 0.0605124, 0.0763359, 0.113331, 0.141489, 0.179722, 0.211463", \
            "-0.0749219, -0.0527798, -0.0352655, -0.0214448, -0.00987648, 0.00948762, 0.0255937, 0.0626263, 0.0910414, 0.129701, 0.161913", \
            "-0.113783, -0.0931102, -0.0764623, -0.0631082, -0.0517273, -0.0326196, -0.0170492, 0.0196765, 0.0482885, 0.0872534, 0.119946", \
            "-0.142077, -0.12359, -0.108324, -0.0956872, -0.0848265, -0.0663315, -0.0510616, -0.0149874, 0.0133052, 0.0519208, 0.0844838", \
            "-0.164394, -0.148507, -0.134709, -0.122809, -0.112542, -0.094571, -0.0798918, -0.0446482, -0.0167945, 0.0216192, 0.0539807", \
            "-0.199064, -0.187803, -0.176857, -0.167055, -0.157678, -0.141514, -0.127749, -0.0945703, -0.0675324, -0.0302258, 0.00193781", \
            "-0.225858, -0.218712, -0.210648, -0.202642, -0.194685, -0.180152, -0.167573, -0.136296, -0.11055, -0.0740055, -0.0423006", \
            "-0.248506, -0.244549, -0.239078, -0.232854, -0.226145, -0.21317, -0.201762, -0.172549, -0.148032, -0.112484, -0.081337", \
            "-0.265005, -0.263197, -0.259957, -0.255047, -0.249178, -0.237577, -0.227031, -0.199581, -0.176038, -0.141612, -0.110765", \
            "-0.279816, -0.280058, -0.278952, -0.27526, -0.270327, -0.260101, -0.250328, -0.224623, -0.202074, -0.168241, -0.13831", \
            "-0.306411, -0.309656, -0.312237, -0.310941, -0.307859, -0.300036, -0.292204, -0.269797, -0.249161, -0.217203, -0.187941", \
            "-0.329447, -0.335261, -0.341042, -0.342147, -0.340911, -0.335248, -0.328989, -0.309604, -0.290834, -0.260623, -0.232412" \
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
        rise_constraint (constraint_template_11x11_3) {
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
