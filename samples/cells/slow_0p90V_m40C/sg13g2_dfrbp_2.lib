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
  lu_table_template (constraint_template_10x13_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.4704, 1.6778, 2.0926, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.06008, 0.10156, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.6778, 2.0926, 2.5074" \
    );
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
  lu_table_template (constraint_template_15x15_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.18452, 0.35044, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.04075, 2.1963, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.0739067, 0.129213, 0.18452, 0.239827, 0.295133, 0.35044, 0.4334, 0.51636, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
    );
  }
  lu_table_template (constraint_template_16x24_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.26748, 0.39192, 0.51636, 0.6408, 0.76524, 0.88968, 1.01412, 1.13856, 1.263, 1.41855, 1.5741, 1.8852, 2.04075, 2.1963, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.10156, 0.18452, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.591024, 0.665688, 0.815016, 0.88968, 0.964344, 1.03901, 1.11367, 1.18833, 1.263, 1.34077, 1.41855, 1.49633, 1.5741, 1.8852, 2.1963, 2.5074" \
    );
  }
  lu_table_template (constraint_template_8x13_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.6778, 2.0926, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.118152, 0.167928, 0.217704, 0.317256, 0.416808, 0.51636, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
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
            "0.687034, 0.705848, 0.714857, 0.742476, 0.816699, 0.926615, 1.11302, 1.42797, 1.95508, 2.83484", \
            "0.732077, 0.750877, 0.759899, 0.7875, 0.861797, 0.971667, 1.15806, 1.47303, 2.00014, 2.87989", \
            "0.777778, 0.796586, 0.80559, 0.833188, 0.907456, 1.01736, 1.20375, 1.51873, 2.0458, 2.92557", \
            "0.870594, 0.889381, 0.898396, 0.926004, 1.00022, 1.11013, 1.29654, 1.61152, 2.13862, 3.01837", \
            "1.04524, 1.06402, 1.07304, 1.10066, 1.1749, 1.28478, 1.47116, 1.78616, 2.31326, 3.19301", \
            "1.34449, 1.36326, 1.37231, 1.39993, 1.47412, 1.58403, 1.7704, 2.08539, 2.61248, 3.49225", \
            "1.8463, 1.86506, 1.87412, 1.90172, 1.9759, 2.08565, 2.27212, 2.58706, 3.11417, 3.99395" \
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
            "0.0483837, 0.075618, 0.101949, 0.153397, 0.265556, 0.422646, 0.684107, 1.12241, 1.85355, 3.07264", \
            "0.0483613, 0.0756296, 0.101945, 0.15343, 0.265359, 0.422642, 0.68417, 1.12234, 1.85357, 3.0726", \
            "0.048362, 0.075619, 0.10195, 0.153418, 0.265492, 0.422641, 0.684136, 1.12219, 1.8536, 3.07259", \
            "0.048364, 0.075628, 0.101952, 0.153413, 0.265663, 0.422621, 0.684165, 1.12234, 1.85347, 3.07258", \
            "0.048372, 0.075639, 0.101953, 0.153405, 0.265425, 0.422642, 0.684242, 1.12234, 1.85356, 3.0726", \
            "0.048427, 0.075664, 0.101906, 0.153445, 0.2655, 0.422647, 0.684137, 1.12241, 1.85355, 3.07259", \
            "0.048498, 0.075681, 0.101986, 0.15344, 0.265577, 0.422346, 0.683915, 1.12247, 1.85359, 3.07262" \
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
            "0.592413, 0.612166, 0.625871, 0.657273, 0.727578, 0.826941, 0.993216, 1.27304, 1.74049, 2.52028", \
            "0.637217, 0.656965, 0.670676, 0.702053, 0.772381, 0.871738, 1.03804, 1.31777, 1.78528, 2.56507", \
            "0.682546, 0.702291, 0.715994, 0.747393, 0.817727, 0.917079, 1.08333, 1.36316, 1.83061, 2.61039", \
            "0.774597, 0.794352, 0.808055, 0.839448, 0.909717, 1.00912, 1.17532, 1.45524, 1.9227, 2.70244", \
            "0.949634, 0.969387, 0.983117, 1.0145, 1.08479, 1.18416, 1.35046, 1.63031, 2.09773, 2.87753", \
            "1.24697, 1.26672, 1.2804, 1.31177, 1.3821, 1.48148, 1.64773, 1.92761, 2.39506, 3.17478", \
            "1.73957, 1.75933, 1.77305, 1.80447, 1.87477, 1.97417, 2.14032, 2.42028, 2.88775, 3.66752" \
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
            "0.0441076, 0.0694107, 0.0930185, 0.138741, 0.234209, 0.368024, 0.589992, 0.962575, 1.58414, 2.62071", \
            "0.0441128, 0.0694097, 0.0930112, 0.138653, 0.234387, 0.367864, 0.590083, 0.962793, 1.5842, 2.62072", \
            "0.044113, 0.06941, 0.093012, 0.138689, 0.234219, 0.367863, 0.589996, 0.962525, 1.58414, 2.62071", \
            "0.044111, 0.069408, 0.093014, 0.138683, 0.234421, 0.367898, 0.590237, 0.962744, 1.58422, 2.62072", \
            "0.044099, 0.069407, 0.092997, 0.138676, 0.234387, 0.367901, 0.58992, 0.962615, 1.58417, 2.62071", \
            "0.044103, 0.069416, 0.093007, 0.138681, 0.234391, 0.367813, 0.590144, 0.962795, 1.58421, 2.62061", \
            "0.044107, 0.069409, 0.093004, 0.138694, 0.234403, 0.367733, 0.590312, 0.962678, 1.58429, 2.62072" \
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
            "0.938957, 0.949146, 0.953834, 0.976871, 1.04169, 1.13849, 1.30321, 1.58204, 2.04895, 2.82832", \
            "0.983224, 0.993422, 0.998122, 1.02115, 1.08591, 1.18285, 1.34749, 1.62632, 2.09321, 2.87259", \
            "1.02776, 1.03794, 1.04265, 1.06569, 1.13052, 1.22735, 1.39199, 1.67086, 2.13772, 2.9171", \
            "1.11809, 1.12828, 1.13298, 1.15603, 1.22078, 1.31767, 1.48236, 1.76116, 2.2281, 3.00746", \
            "1.29641, 1.30661, 1.3113, 1.33436, 1.39913, 1.49602, 1.6607, 1.93948, 2.40637, 3.18571", \
            "1.60662, 1.61683, 1.62155, 1.64458, 1.70939, 1.80624, 1.97085, 2.24977, 2.71661, 3.49595", \
            "2.14787, 2.16713, 2.18098, 2.21262, 2.28305, 2.3826, 2.54901, 2.82892, 3.29646, 4.07621" \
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
            "0.050864, 0.078084, 0.100764, 0.143397, 0.236719, 0.369431, 0.591124, 0.963063, 1.5844, 2.62076", \
            "0.050853, 0.078097, 0.100774, 0.143397, 0.236784, 0.369281, 0.590858, 0.963069, 1.58435, 2.62075", \
            "0.050853, 0.078113, 0.100759, 0.143399, 0.236715, 0.369526, 0.591106, 0.962969, 1.5844, 2.62076", \
            "0.050853, 0.078114, 0.100761, 0.1434, 0.236836, 0.369617, 0.591124, 0.962952, 1.58436, 2.62076", \
            "0.050852, 0.078114, 0.100759, 0.143403, 0.236802, 0.369434, 0.59094, 0.962955, 1.5844, 2.62078", \
            "0.050855, 0.078086, 0.100772, 0.143401, 0.236717, 0.369596, 0.591047, 0.963064, 1.58433, 2.62075", \
            "0.050877, 0.078095, 0.100748, 0.143388, 0.236989, 0.369448, 0.590753, 0.962982, 1.5844, 2.62077" \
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
            "0.400219, 0.445725, 0.479884, 0.538475, 0.636382, 0.754652, 0.945085, 1.2625, 1.79108, 2.67186", \
            "0.445013, 0.490519, 0.524682, 0.58328, 0.681181, 0.799444, 0.989917, 1.30726, 1.83588, 2.71665", \
            "0.490349, 0.535848, 0.570001, 0.628602, 0.726516, 0.844763, 1.03519, 1.35261, 1.88119, 2.76197", \
            "0.582421, 0.627922, 0.66208, 0.720666, 0.818552, 0.936799, 1.12713, 1.44462, 1.97325, 2.85401", \
            "0.757485, 0.802961, 0.837129, 0.895718, 0.993577, 1.1118, 1.30224, 1.61965, 2.14824, 3.02905", \
            "1.05479, 1.10027, 1.13441, 1.193, 1.29087, 1.40909, 1.59943, 1.91686, 2.44553, 3.32628", \
            "1.54722, 1.59282, 1.62703, 1.68566, 1.78353, 1.90175, 2.09198, 2.40955, 2.9382, 3.81899" \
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
            "0.0623489, 0.0983412, 0.131185, 0.189329, 0.295154, 0.441799, 0.694792, 1.12998, 1.86123, 3.08035", \
            "0.0623891, 0.0983551, 0.131186, 0.189288, 0.294817, 0.441461, 0.694675, 1.13022, 1.86123, 3.08033", \
            "0.0624255, 0.0983443, 0.13118, 0.189313, 0.29515, 0.441577, 0.694794, 1.13009, 1.86123, 3.08035", \
            "0.062351, 0.098317, 0.131112, 0.189271, 0.295067, 0.441534, 0.694776, 1.13029, 1.86119, 3.08034", \
            "0.062316, 0.098281, 0.131096, 0.189294, 0.294814, 0.441642, 0.694773, 1.13018, 1.86123, 3.08035", \
            "0.062346, 0.09829, 0.131163, 0.189259, 0.294932, 0.441503, 0.694781, 1.13032, 1.8612, 3.08023", \
            "0.062527, 0.098481, 0.131257, 0.189406, 0.294956, 0.441401, 0.694612, 1.13024, 1.86121, 3.08034" \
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
            "0.454157, 0.510648, 0.551911, 0.619808, 0.724474, 0.838563, 1.01186, 1.29479, 1.76388, 2.54466", \
            "0.499211, 0.555669, 0.596949, 0.664852, 0.769518, 0.883611, 1.05691, 1.33982, 1.80892, 2.5897", \
            "0.544892, 0.60138, 0.64264, 0.710536, 0.815207, 0.929317, 1.1026, 1.38548, 1.85465, 2.6354", \
            "0.637677, 0.694152, 0.735435, 0.803332, 0.90802, 1.02213, 1.19542, 1.47834, 1.94746, 2.72822", \
            "0.812319, 0.868799, 0.910057, 0.977945, 1.08266, 1.19679, 1.37011, 1.65304, 2.12215, 2.90293", \
            "1.11174, 1.16811, 1.2093, 1.27712, 1.38186, 1.49605, 1.66943, 1.95241, 2.42153, 3.20232", \
            "1.6135, 1.66983, 1.71099, 1.7788, 1.88363, 1.99792, 2.17136, 2.45447, 2.92366, 3.70444" \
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
            "0.0819183, 0.122508, 0.157511, 0.214067, 0.302411, 0.418156, 0.621942, 0.984832, 1.6032, 2.63913", \
            "0.0818978, 0.122527, 0.157503, 0.214076, 0.30248, 0.418158, 0.622049, 0.984931, 1.60324, 2.63915", \
            "0.081937, 0.122526, 0.157526, 0.214078, 0.302449, 0.418202, 0.62199, 0.984996, 1.60332, 2.63916", \
            "0.081991, 0.122592, 0.157568, 0.214081, 0.302395, 0.418118, 0.62204, 0.984932, 1.60316, 2.63916", \
            "0.08206, 0.122669, 0.157646, 0.21415, 0.30252, 0.418168, 0.622182, 0.984934, 1.60322, 2.63915", \
            "0.082214, 0.122731, 0.157778, 0.2143, 0.30254, 0.418176, 0.621993, 0.984841, 1.6032, 2.63916", \
            "0.082548, 0.123314, 0.15827, 0.214733, 0.302829, 0.417861, 0.622144, 0.984823, 1.60338, 2.63915" \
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
            "0.67765, 0.741151, 0.785461, 0.856408, 0.966808, 1.09188, 1.28551, 1.60415, 2.13341, 3.01465", \
            "0.72192, 0.785426, 0.829748, 0.900684, 1.01108, 1.13624, 1.32983, 1.64843, 2.17766, 3.05893", \
            "0.766454, 0.829961, 0.874274, 0.94523, 1.05562, 1.18077, 1.37437, 1.69292, 2.2222, 3.10343", \
            "0.856784, 0.920296, 0.964607, 1.03557, 1.14594, 1.27109, 1.46467, 1.78328, 2.31256, 3.19381", \
            "1.0351, 1.09862, 1.14293, 1.21389, 1.32427, 1.44942, 1.64304, 1.96161, 2.49089, 3.37209", \
            "1.34533, 1.40885, 1.45318, 1.52411, 1.63449, 1.75959, 1.95325, 2.27184, 2.80116, 3.68239", \
            "1.96257, 2.00623, 2.0387, 2.0941, 2.18883, 2.30659, 2.49726, 2.81481, 3.34366, 4.22442" \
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
            "0.103261, 0.14413, 0.178706, 0.236597, 0.337693, 0.476603, 0.721383, 1.15084, 1.8797, 3.09858", \
            "0.103266, 0.144125, 0.178714, 0.2366, 0.337702, 0.476601, 0.721287, 1.15095, 1.87975, 3.09856", \
            "0.103243, 0.144141, 0.178695, 0.236605, 0.337694, 0.476659, 0.721397, 1.1508, 1.87971, 3.09858", \
            "0.103252, 0.144123, 0.1787, 0.236602, 0.337698, 0.47672, 0.721394, 1.15094, 1.87978, 3.09858", \
            "0.103252, 0.144129, 0.178702, 0.236587, 0.33764, 0.476662, 0.72113, 1.15087, 1.87978, 3.09858", \
            "0.103267, 0.144122, 0.178721, 0.236602, 0.337723, 0.476695, 0.721392, 1.15087, 1.87979, 3.09856", \
            "0.103583, 0.144389, 0.178932, 0.236702, 0.337979, 0.47673, 0.721029, 1.15096, 1.87976, 3.09858" \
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
            "0.455563, 0.420211, 0.386942, 0.357303, 0.331569, 0.310484, 0.292502, 0.262173, 0.234788, 0.164227, 0.0948062, 0.029868, -0.0209946, -0.069643, -0.116854, -0.162411, -0.250044", \
            "0.520314, 0.484954, 0.451678, 0.42203, 0.396362, 0.375353, 0.357301, 0.326935, 0.299801, 0.230172, 0.160475, 0.0951358, 0.0441202, -0.00499737, -0.0521354, -0.0978708, -0.185586", \
            "0.586873, 0.551513, 0.518237, 0.488578, 0.462935, 0.442031, 0.423937, 0.393335, 0.365434, 0.29644, 0.227681, 0.162515, 0.111133, 0.0621285, 0.0146821, -0.0311604, -0.119062", \
            "0.721025, 0.685673, 0.652405, 0.622604, 0.597229, 0.576263, 0.557826, 0.5259, 0.496765, 0.427512, 0.3609, 0.297102, 0.246011, 0.197068, 0.149471, 0.103432, 0.0151154", \
            "0.920865, 0.885465, 0.852148, 0.822515, 0.796969, 0.775223, 0.755928, 0.7216, 0.691053, 0.621367, 0.556064, 0.493779, 0.443741, 0.395027, 0.347775, 0.301902, 0.213274", \
            "1.11542, 1.08018, 1.04709, 1.01785, 0.992023, 0.969421, 0.949191, 0.912997, 0.8809, 0.809251, 0.743331, 0.681386, 0.631619, 0.583423, 0.536175, 0.490125, 0.401315", \
            "1.32606, 1.29124, 1.25849, 1.22895, 1.20254, 1.17883, 1.15744, 1.11906, 1.08497, 1.00997, 0.942363, 0.879557, 0.829517, 0.780999, 0.733813, 0.687588, 0.598324", \
            "1.52588, 1.4911, 1.4584, 1.42849, 1.40123, 1.37681, 1.35465, 1.31436, 1.27856, 1.20032, 1.13102, 1.06697, 1.0162, 0.967484, 0.919926, 0.873611, 0.784235", \
            "1.71636, 1.68211, 1.64943, 1.61899, 1.59131, 1.56599, 1.54288, 1.50134, 1.46405, 1.38294, 1.31124, 1.24581, 1.19433, 1.14494, 1.09691, 1.05038, 0.960395" \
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
            "0.43766, 0.364134, 0.285355, 0.20322, 0.163353, 0.125746, 0.0734753, 0.0243566, -0.066815, -0.151723, -0.23205, -0.358006, -0.476374, -0.588714, -0.696119", \
            "0.58039, 0.506941, 0.428184, 0.346268, 0.306297, 0.268306, 0.215608, 0.16631, 0.0752378, -0.00941093, -0.0893566, -0.214934, -0.332826, -0.44491, -0.552035", \
            "0.723961, 0.650455, 0.572016, 0.491098, 0.451567, 0.413597, 0.360246, 0.310399, 0.218623, 0.133567, 0.0533366, -0.072158, -0.190212, -0.30218, -0.409135", \
            "0.830876, 0.757385, 0.679332, 0.59921, 0.560003, 0.522334, 0.468725, 0.4185, 0.325949, 0.240305, 0.159672, 0.0334908, -0.0848529, -0.197084, -0.304256", \
            "0.935783, 0.862216, 0.784548, 0.705223, 0.666517, 0.62897, 0.575249, 0.524637, 0.431267, 0.344943, 0.263758, 0.13704, 0.0182271, -0.0945685, -0.202103", \
            "1.13987, 1.06628, 0.989209, 0.911241, 0.87325, 0.836252, 0.782698, 0.731843, 0.636818, 0.549299, 0.467191, 0.339335, 0.219538, 0.105856, -0.00252452", \
            "1.35978, 1.28614, 1.21005, 1.13313, 1.09578, 1.05954, 1.00633, 0.955544, 0.860154, 0.771601, 0.688384, 0.559095, 0.438455, 0.324057, 0.214882", \
            "1.57158, 1.49844, 1.42315, 1.34771, 1.31105, 1.27532, 1.22314, 1.1729, 1.07735, 0.988136, 0.9042, 0.773646, 0.651583, 0.536253, 0.426408", \
            "1.67385, 1.6009, 1.5259, 1.45104, 1.41462, 1.37916, 1.32735, 1.27736, 1.18206, 1.09275, 1.00852, 0.877229, 0.754725, 0.639027, 0.528698", \
            "1.77379, 1.70103, 1.62633, 1.55197, 1.51579, 1.48068, 1.42915, 1.3795, 1.28445, 1.19504, 1.11051, 0.978749, 0.855591, 0.739481, 0.628943" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        sdf_edges : both_edges;
        rise_constraint (constraint_template_16x24_1) {
          index_1 ( \
            "0.0186, 0.26748, 0.39192, 0.51636, 0.6408, 0.76524, 0.88968, 1.01412, 1.13856, 1.263, 1.41855, 1.5741, 1.8852, 2.04075, 2.1963, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.10156, 0.18452, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.591024, 0.665688, 0.815016, 0.88968, 0.964344, 1.03901, 1.11367, 1.18833, 1.263, 1.34077, 1.41855, 1.49633, 1.5741, 1.8852, 2.1963, 2.5074" \
          );
          values ( \
            "-0.0635592, -0.0311358, 0.00378473, 0.042729, 0.0726012, 0.0991435, 0.122133, 0.141296, 0.159456, 0.173431, 0.199251, 0.213514, 0.228554, 0.243622, 0.258832, 0.274169, 0.289417, 0.305074, 0.320827, 0.336483, 0.352424, 0.414737, 0.476258, 0.536533", \
            "-0.191553, -0.160323, -0.126811, -0.0873579, -0.0575061, -0.0304371, -0.00684323, 0.013, 0.0316736, 0.0463977, 0.070421, 0.0845047, 0.099365, 0.114384, 0.12949, 0.144796, 0.159982, 0.176019, 0.191725, 0.207615, 0.223476, 0.286008, 0.347541, 0.408031", \
            "-0.253219, -0.22155, -0.18857, -0.149379, -0.119308, -0.0922839, -0.0685576, -0.0488786, -0.0291931, -0.0145389, 0.00746337, 0.0203329, 0.0344649, 0.0491206, 0.0641289, 0.0790986, 0.0943928, 0.110149, 0.125999, 0.141822, 0.157601, 0.220261, 0.281897, 0.342208", \
            "-0.312079, -0.280421, -0.247493, -0.208819, -0.178838, -0.15196, -0.128259, -0.107997, -0.0884754, -0.0719856, -0.0518619, -0.0412138, -0.0286494, -0.0149131, -0.000241455, 0.0144434, 0.0294752, 0.0450631, 0.0608179, 0.076518, 0.0924016, 0.154895, 0.216551, 0.27679", \
            "-0.366979, -0.335545, -0.303198, -0.265653, -0.236385, -0.209666, -0.186366, -0.165867, -0.145409, -0.128303, -0.107798, -0.100036, -0.0898357, -0.0772638, -0.0635076, -0.0492352, -0.0346309, -0.0192604, -0.00374227, 0.0119054, 0.0275054, 0.0899363, 0.151528, 0.211979", \
            "-0.418706, -0.387742, -0.355868, -0.318863, -0.290275, -0.264238, -0.241368, -0.221265, -0.201032, -0.184118, -0.160294, -0.154366, -0.14771, -0.13705, -0.124592, -0.11114, -0.0967765, -0.0817767, -0.0665516, -0.0510479, -0.0354331, 0.0264701, 0.087914, 0.148172", \
            "-0.468012, -0.43713, -0.405957, -0.369993, -0.341693, -0.316116, -0.293519, -0.274032, -0.253896, -0.23683, -0.213231, -0.205821, -0.20072, -0.192874, -0.182129, -0.169443, -0.15625, -0.141691, -0.126853, -0.111739, -0.0963503, -0.0349763, 0.0260973, 0.0863658", \
            "-0.515382, -0.485192, -0.454384, -0.418776, -0.391259, -0.365878, -0.343807, -0.324655, -0.30473, -0.287813, -0.263012, -0.256532, -0.252829, -0.246195, -0.236968, -0.225216, -0.212661, -0.198678, -0.18422, -0.169433, -0.154463, -0.0940672, -0.0334304, 0.0265914", \
            "-0.561327, -0.531126, -0.500871, -0.465904, -0.438478, -0.413834, -0.392272, -0.373499, -0.354233, -0.337198, -0.312007, -0.304508, -0.300525, -0.297762, -0.290399, -0.279452, -0.267322, -0.253689, -0.239687, -0.225118, -0.210408, -0.150777, -0.0907614, -0.031417", \
            "-0.605939, -0.576105, -0.545852, -0.511256, -0.484371, -0.460017, -0.438833, -0.420574, -0.401724, -0.385325, -0.360412, -0.35167, -0.348221, -0.345872, -0.341054, -0.331831, -0.320492, -0.30763, -0.293921, -0.27946, -0.264817, -0.205788, -0.146224, -0.0872629", \
            "-0.659781, -0.63037, -0.600456, -0.566357, -0.539728, -0.515935, -0.49521, -0.477476, -0.459578, -0.443534, -0.418452, -0.410078, -0.404973, -0.403898, -0.401631, -0.394767, -0.384746, -0.372522, -0.359346, -0.345566, -0.331396, -0.272785, -0.213535, -0.154789", \
            "-0.712195, -0.682979, -0.653363, -0.619406, -0.593237, -0.569839, -0.549604, -0.532401, -0.515188, -0.500082, -0.475561, -0.467112, -0.461327, -0.459789, -0.459708, -0.455117, -0.446622, -0.435441, -0.422866, -0.409659, -0.395866, -0.337972, -0.279281, -0.22036", \
            "-0.812359, -0.783991, -0.754749, -0.721529, -0.695655, -0.673014, -0.653605, -0.637429, -0.62118, -0.607312, -0.585115, -0.575934, -0.570682, -0.566977, -0.568343, -0.569561, -0.564956, -0.55591, -0.544962, -0.532562, -0.519436, -0.463442, -0.405828, -0.347909", \
            "-0.860609, -0.832505, -0.803617, -0.770655, -0.745118, -0.722593, -0.703342, -0.687569, -0.67203, -0.658879, -0.637301, -0.62937, -0.6224, -0.619687, -0.620499, -0.623065, -0.620908, -0.613807, -0.60354, -0.591779, -0.579225, -0.524097, -0.466716, -0.409382", \
            "-0.907673, -0.880387, -0.851372, -0.818706, -0.79354, -0.771165, -0.752105, -0.736769, -0.721698, -0.70883, -0.68883, -0.680929, -0.674662, -0.671643, -0.671312, -0.673803, -0.675294, -0.669919, -0.661015, -0.649435, -0.637562, -0.583497, -0.526709, -0.469569", \
            "-0.999057, -0.972533, -0.944086, -0.911733, -0.886777, -0.864921, -0.846453, -0.831799, -0.817748, -0.805845, -0.7879, -0.780889, -0.774997, -0.771458, -0.771398, -0.773724, -0.778231, -0.777732, -0.771426, -0.761889, -0.750804, -0.69879, -0.643162, -0.586731" \
          );
        }
        fall_constraint (constraint_template_15x15_1) {
          index_1 ( \
            "0.0186, 0.18452, 0.35044, 0.51636, 0.70302, 0.88968, 1.07634, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.04075, 2.1963, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.0739067, 0.129213, 0.18452, 0.239827, 0.295133, 0.35044, 0.4334, 0.51636, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
          );
          values ( \
            "-0.0372818, -0.00815867, 0.020775, 0.0496869, 0.0783821, 0.107231, 0.136072, 0.17855, 0.219301, 0.333146, 0.437643, 0.536162, 0.690849, 0.836988, 0.975077", \
            "-0.133007, -0.102507, -0.072668, -0.0436044, -0.0151271, 0.0135015, 0.0419735, 0.0839394, 0.124296, 0.23677, 0.34044, 0.438004, 0.59064, 0.733771, 0.869829", \
            "-0.227395, -0.196775, -0.166963, -0.137607, -0.108518, -0.0795767, -0.0507422, -0.00870002, 0.0317298, 0.144391, 0.247981, 0.344858, 0.49667, 0.638766, 0.77335", \
            "-0.319598, -0.289006, -0.259588, -0.23036, -0.201303, -0.172301, -0.143351, -0.100898, -0.0603183, 0.0528788, 0.156596, 0.253491, 0.404868, 0.546655, 0.680615", \
            "-0.414707, -0.385132, -0.357131, -0.329243, -0.301361, -0.272988, -0.244389, -0.202267, -0.161439, -0.0484661, 0.0556013, 0.152854, 0.30429, 0.445839, 0.579688", \
            "-0.49774, -0.469789, -0.444485, -0.419451, -0.393284, -0.36622, -0.338371, -0.296927, -0.256901, -0.144662, -0.0412949, 0.055449, 0.206682, 0.347996, 0.481461", \
            "-0.572442, -0.545484, -0.522344, -0.501236, -0.477962, -0.453014, -0.426517, -0.386198, -0.34677, -0.235881, -0.133395, -0.0369588, 0.113738, 0.254375, 0.387462", \
            "-0.643409, -0.616697, -0.594559, -0.575378, -0.556149, -0.534085, -0.509478, -0.471002, -0.432323, -0.323026, -0.221266, -0.125439, 0.0244024, 0.164751, 0.297182", \
            "-0.70028, -0.674021, -0.652255, -0.633923, -0.616596, -0.59748, -0.575023, -0.538395, -0.500911, -0.393053, -0.292252, -0.196918, -0.0476529, 0.0921814, 0.224385", \
            "-0.755357, -0.729489, -0.708204, -0.690469, -0.674142, -0.657381, -0.637424, -0.603211, -0.56689, -0.46093, -0.360962, -0.266225, -0.117598, 0.0217174, 0.153453", \
            "-0.809074, -0.783516, -0.762618, -0.745108, -0.729464, -0.714219, -0.697003, -0.665352, -0.630932, -0.526859, -0.427888, -0.333876, -0.186078, -0.0473479, 0.0841378", \
            "-0.861266, -0.83604, -0.815554, -0.798291, -0.783364, -0.769075, -0.753865, -0.725511, -0.69283, -0.591128, -0.493187, -0.399708, -0.2527, -0.114489, 0.0163268", \
            "-0.912211, -0.887285, -0.867532, -0.850811, -0.835747, -0.822187, -0.808326, -0.783181, -0.752657, -0.653726, -0.556939, -0.464297, -0.318175, -0.180589, -0.0499854", \
            "-0.961997, -0.937629, -0.917971, -0.901428, -0.88727, -0.873987, -0.860995, -0.838725, -0.810749, -0.714884, -0.61923, -0.527404, -0.382045, -0.245073, -0.115142", \
            "-1.05855, -1.035, -1.016, -1.00055, -0.986833, -0.974444, -0.962622, -0.94432, -0.92155, -0.833008, -0.740297, -0.65011, -0.506441, -0.370859, -0.241934" \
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
      timing () {
        related_pin : "CLK";
        timing_type : recovery_rising;
        sdf_edges : both_edges;
        rise_constraint (constraint_template_8x13_1) {
          index_1 ( \
            "0.0186, 0.26748, 0.51636, 0.88968, 1.263, 1.6778, 2.0926, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.118152, 0.167928, 0.217704, 0.317256, 0.416808, 0.51636, 0.76524, 1.01412, 1.263, 1.6778, 2.0926, 2.5074" \
          );
          values ( \
            "0.480994, 0.412271, 0.382627, 0.356894, 0.317719, 0.287331, 0.260304, 0.190312, 0.120384, 0.0551853, -0.044467, -0.13725, -0.224821", \
            "0.621838, 0.553135, 0.523335, 0.49776, 0.458542, 0.42817, 0.40116, 0.332563, 0.26335, 0.197958, 0.0972094, 0.00388003, -0.0841209", \
            "0.757997, 0.689321, 0.659506, 0.633984, 0.594683, 0.563578, 0.535778, 0.467375, 0.399319, 0.334658, 0.234401, 0.140733, 0.0524468", \
            "0.95927, 0.890527, 0.860909, 0.835248, 0.794931, 0.762056, 0.732762, 0.664738, 0.598771, 0.53519, 0.435681, 0.342166, 0.253723", \
            "1.15524, 1.08647, 1.05685, 1.03093, 0.98927, 0.954977, 0.924496, 0.855876, 0.791175, 0.728699, 0.629697, 0.536229, 0.447582", \
            "1.3673, 1.29917, 1.26939, 1.24308, 1.19967, 1.16358, 1.13164, 1.06072, 0.995979, 0.934311, 0.83567, 0.742238, 0.65336", \
            "1.57136, 1.50309, 1.47297, 1.44608, 1.40085, 1.3632, 1.33015, 1.25683, 1.19126, 1.12984, 1.03195, 0.938572, 0.849529", \
            "1.76703, 1.69894, 1.66846, 1.641, 1.5944, 1.55528, 1.5207, 1.44522, 1.37818, 1.31619, 1.21886, 1.12566, 1.0365" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        sdf_edges : both_edges;
        rise_constraint (constraint_template_10x13_1) {
          index_1 ( \
            "0.0186, 0.14304, 0.26748, 0.51636, 0.88968, 1.263, 1.4704, 1.6778, 2.0926, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.06008, 0.10156, 0.14304, 0.20526, 0.26748, 0.39192, 0.51636, 0.88968, 1.263, 1.6778, 2.0926, 2.5074" \
          );
          values ( \
            "-0.358, -0.330856, -0.307019, -0.287239, -0.264278, -0.245068, -0.211047, -0.1765, -0.0719912, 0.02175, 0.117677, 0.207483, 0.292667", \
            "-0.428619, -0.401482, -0.377651, -0.357877, -0.334752, -0.315626, -0.282011, -0.247997, -0.143935, -0.049203, 0.0471195, 0.137195, 0.222525", \
            "-0.497036, -0.469654, -0.44608, -0.426313, -0.403247, -0.383931, -0.349671, -0.315689, -0.213075, -0.118228, -0.0215101, 0.0688364, 0.154312", \
            "-0.632583, -0.605258, -0.581438, -0.561872, -0.538678, -0.518752, -0.483427, -0.449283, -0.348549, -0.254583, -0.157879, -0.0670452, 0.0186667", \
            "-0.833167, -0.805975, -0.782094, -0.762274, -0.738177, -0.717348, -0.679908, -0.645392, -0.547313, -0.454368, -0.357866, -0.267305, -0.181186", \
            "-1.02821, -1.00142, -0.977644, -0.957634, -0.932384, -0.910402, -0.871531, -0.835958, -0.738521, -0.646583, -0.550113, -0.459404, -0.372958", \
            "-1.13345, -1.1066, -1.08289, -1.06232, -1.03685, -1.01439, -0.974663, -0.938585, -0.840653, -0.749305, -0.653017, -0.561986, -0.475709", \
            "-1.23516, -1.20842, -1.1847, -1.16398, -1.13778, -1.11485, -1.07477, -1.03819, -0.939761, -0.849002, -0.752898, -0.662042, -0.575436", \
            "-1.43064, -1.40431, -1.38054, -1.35934, -1.33242, -1.30877, -1.26729, -1.23009, -1.13002, -1.03928, -0.944203, -0.853611, -0.767255", \
            "-1.61767, -1.59148, -1.56774, -1.54646, -1.51856, -1.49443, -1.45194, -1.41392, -1.31229, -1.22117, -1.12653, -1.03611, -0.949917" \
          );
        }
      }
    }
  }
}
