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
  lu_table_template (constraint_template_18x27_1) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.26748, 0.39192, 0.51636, 0.6408, 0.76524, 0.88968, 1.01412, 1.0556, 1.09708, 1.13856, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.1963, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.10156, 0.18452, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.57858, 0.6408, 0.70302, 0.76524, 0.82746, 0.88968, 0.9519, 1.01412, 1.07634, 1.13856, 1.20078, 1.263, 1.34077, 1.41855, 1.49633, 1.5741, 1.8852, 2.1963, 2.5074" \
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
            "0.455788, 0.420508, 0.387148, 0.357496, 0.331811, 0.310737, 0.292633, 0.262242, 0.234847, 0.164239, 0.0948277, 0.0299225, -0.0209706, -0.069613, -0.116823, -0.162412, -0.250006", \
            "0.520551, 0.485242, 0.451902, 0.422235, 0.396555, 0.375515, 0.357415, 0.32701, 0.299843, 0.230216, 0.1605, 0.0951943, 0.044137, -0.00498593, -0.052116, -0.0978584, -0.185557", \
            "0.587092, 0.551758, 0.518443, 0.488784, 0.463126, 0.442143, 0.424071, 0.393421, 0.365463, 0.296483, 0.227704, 0.162573, 0.111212, 0.0621509, 0.0146973, -0.0311179, -0.119055", \
            "0.721278, 0.685963, 0.652668, 0.622814, 0.59742, 0.576378, 0.557945, 0.526055, 0.496866, 0.427681, 0.361042, 0.296997, 0.246035, 0.197085, 0.149489, 0.103461, 0.0151436", \
            "0.921102, 0.885705, 0.852329, 0.822725, 0.797172, 0.775386, 0.756051, 0.721734, 0.691114, 0.621396, 0.556112, 0.493947, 0.443766, 0.395186, 0.347871, 0.301935, 0.213404", \
            "1.11564, 1.08045, 1.04733, 1.01807, 0.992122, 0.969565, 0.949303, 0.91309, 0.880956, 0.809268, 0.743365, 0.68147, 0.631639, 0.583444, 0.536201, 0.490148, 0.401333", \
            "1.32628, 1.29149, 1.25871, 1.22912, 1.20273, 1.17906, 1.15758, 1.11913, 1.08503, 1.00998, 0.942395, 0.879611, 0.829533, 0.781023, 0.733825, 0.687606, 0.598354", \
            "1.52608, 1.49134, 1.45862, 1.42866, 1.40156, 1.37704, 1.35462, 1.31444, 1.27863, 1.20021, 1.13105, 1.06704, 1.01622, 0.967507, 0.919955, 0.873603, 0.784265", \
            "1.71656, 1.68236, 1.64964, 1.6192, 1.59152, 1.56628, 1.54306, 1.50144, 1.46431, 1.38296, 1.31135, 1.24587, 1.19437, 1.14498, 1.09694, 1.05038, 0.960413" \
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
            "0.43752, 0.36392, 0.285102, 0.202886, 0.163003, 0.125378, 0.0730986, 0.0241707, -0.0672084, -0.152147, -0.232483, -0.358272, -0.476834, -0.589198, -0.696483", \
            "0.580167, 0.506694, 0.427888, 0.345946, 0.30594, 0.267936, 0.215223, 0.165933, 0.0748431, -0.00982331, -0.0897829, -0.215356, -0.33328, -0.445326, -0.552438", \
            "0.723736, 0.650202, 0.571735, 0.49079, 0.451231, 0.413239, 0.359881, 0.310018, 0.218201, 0.133154, 0.0529175, -0.0727708, -0.190675, -0.302645, -0.409714", \
            "0.830651, 0.757147, 0.679063, 0.59891, 0.559676, 0.522013, 0.468343, 0.418129, 0.325522, 0.239892, 0.159237, 0.0330339, -0.0853155, -0.197568, -0.304759", \
            "0.935573, 0.861974, 0.784282, 0.704922, 0.666195, 0.62868, 0.574872, 0.524265, 0.430863, 0.344523, 0.263318, 0.136572, 0.0177705, -0.0950604, -0.202608", \
            "1.13965, 1.06605, 0.988948, 0.910955, 0.872936, 0.835903, 0.782308, 0.73147, 0.636428, 0.548878, 0.466755, 0.338855, 0.219092, 0.105363, -0.00284018", \
            "1.35955, 1.2859, 1.20979, 1.13285, 1.09548, 1.05921, 1.00598, 0.955186, 0.859754, 0.77118, 0.688111, 0.558634, 0.437946, 0.323551, 0.214362", \
            "1.57138, 1.49817, 1.42292, 1.34745, 1.31075, 1.27502, 1.2228, 1.17255, 1.07698, 0.987704, 0.903765, 0.77317, 0.651101, 0.535779, 0.425808", \
            "1.67372, 1.60071, 1.52572, 1.45078, 1.41434, 1.37892, 1.32702, 1.27707, 1.18174, 1.09236, 1.0081, 0.876754, 0.754233, 0.638527, 0.52814", \
            "1.77362, 1.70081, 1.62609, 1.55172, 1.51553, 1.48039, 1.42883, 1.37916, 1.28408, 1.19458, 1.11005, 0.978273, 0.855097, 0.739, 0.628381" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        sdf_edges : both_edges;
        rise_constraint (constraint_template_18x27_1) {
          index_1 ( \
            "0.0186, 0.26748, 0.39192, 0.51636, 0.6408, 0.76524, 0.88968, 1.01412, 1.0556, 1.09708, 1.13856, 1.263, 1.41855, 1.5741, 1.72965, 1.8852, 2.1963, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.10156, 0.18452, 0.26748, 0.3297, 0.39192, 0.45414, 0.51636, 0.57858, 0.6408, 0.70302, 0.76524, 0.82746, 0.88968, 0.9519, 1.01412, 1.07634, 1.13856, 1.20078, 1.263, 1.34077, 1.41855, 1.49633, 1.5741, 1.8852, 2.1963, 2.5074" \
          );
          values ( \
            "-0.063664, -0.0310968, 0.00397036, 0.04279, 0.0724519, 0.0991793, 0.122201, 0.141262, 0.156843, 0.169277, 0.179642, 0.190345, 0.201642, 0.213809, 0.226121, 0.238798, 0.251462, 0.26413, 0.276859, 0.28951, 0.305282, 0.321048, 0.336703, 0.352687, 0.415093, 0.476612, 0.536897", \
            "-0.19159, -0.160369, -0.126788, -0.087164, -0.0575965, -0.0303852, -0.00677528, 0.0129269, 0.0289879, 0.0418289, 0.0520078, 0.061954, 0.0729006, 0.0848477, 0.0969684, 0.109431, 0.122125, 0.134729, 0.147548, 0.160268, 0.176157, 0.191972, 0.207873, 0.223683, 0.286325, 0.347893, 0.408214", \
            "-0.253163, -0.221501, -0.188417, -0.149332, -0.119325, -0.0923289, -0.0685434, -0.048835, -0.0320406, -0.0189215, -0.00876574, 0.000421046, 0.00952841, 0.020427, 0.0322108, 0.0443635, 0.0567878, 0.069449, 0.0819469, 0.0946226, 0.110472, 0.12634, 0.14218, 0.157887, 0.220799, 0.282239, 0.34272", \
            "-0.31207, -0.280376, -0.247494, -0.208774, -0.178813, -0.151935, -0.128065, -0.107987, -0.0910065, -0.0768637, -0.0659695, -0.0576046, -0.0501687, -0.0410305, -0.0307689, -0.0194269, -0.00745101, 0.00477824, 0.0170491, 0.0297031, 0.0452925, 0.0610651, 0.0768505, 0.0926751, 0.155236, 0.216841, 0.277189", \
            "-0.366945, -0.335508, -0.303159, -0.265606, -0.23633, -0.20966, -0.186318, -0.165804, -0.148419, -0.133586, -0.121665, -0.112787, -0.106281, -0.100012, -0.0915826, -0.081401, -0.0703723, -0.0587069, -0.0466644, -0.0344926, -0.0190354, -0.00350028, 0.01216, 0.0277604, 0.0903318, 0.151868, 0.212367", \
            "-0.418706, -0.387873, -0.355919, -0.318988, -0.290241, -0.264242, -0.241116, -0.221298, -0.20396, -0.189651, -0.176639, -0.166315, -0.159017, -0.154111, -0.1489, -0.140606, -0.130554, -0.119905, -0.108497, -0.0965387, -0.0817225, -0.066288, -0.0508319, -0.0351581, 0.0267335, 0.0882725, 0.148522", \
            "-0.468001, -0.437111, -0.405963, -0.369914, -0.341677, -0.316074, -0.29343, -0.27394, -0.256817, -0.241942, -0.229368, -0.21878, -0.211622, -0.205425, -0.201721, -0.1958, -0.187523, -0.177875, -0.167238, -0.15601, -0.141438, -0.126589, -0.111465, -0.0960675, -0.0347004, 0.0266207, 0.0868751", \
            "-0.515345, -0.485208, -0.454323, -0.418753, -0.391098, -0.365854, -0.343758, -0.324565, -0.307636, -0.292973, -0.280331, -0.269531, -0.261549, -0.256353, -0.253193, -0.248228, -0.241456, -0.232806, -0.222955, -0.212434, -0.198371, -0.183976, -0.169172, -0.154195, -0.0937041, -0.0329524, 0.0269558", \
            "-0.530743, -0.50054, -0.470122, -0.434513, -0.407041, -0.381966, -0.359883, -0.340881, -0.324462, -0.309852, -0.296784, -0.286206, -0.277937, -0.272447, -0.269571, -0.266426, -0.259453, -0.250891, -0.241241, -0.230778, -0.216975, -0.20257, -0.187858, -0.173069, -0.11306, -0.0524952, 0.00729316", \
            "-0.546096, -0.515968, -0.485358, -0.450118, -0.422809, -0.397943, -0.376058, -0.357105, -0.340841, -0.326375, -0.313282, -0.302644, -0.294291, -0.288297, -0.284858, -0.282535, -0.277145, -0.269212, -0.259375, -0.248981, -0.235246, -0.221111, -0.206461, -0.191688, -0.131889, -0.071605, -0.0119493", \
            "-0.561268, -0.5312, -0.500795, -0.465854, -0.438565, -0.413794, -0.392061, -0.373402, -0.356984, -0.34257, -0.329822, -0.319254, -0.310443, -0.304458, -0.301131, -0.298781, -0.294049, -0.286705, -0.277283, -0.267101, -0.25344, -0.239431, -0.224847, -0.210183, -0.15033, -0.0902695, -0.0308908", \
            "-0.605897, -0.576077, -0.545846, -0.51125, -0.484319, -0.460011, -0.43879, -0.420501, -0.404814, -0.390528, -0.378237, -0.367084, -0.358262, -0.351489, -0.347907, -0.346764, -0.343768, -0.337914, -0.329762, -0.320293, -0.307384, -0.293636, -0.279233, -0.264694, -0.205481, -0.145872, -0.086852", \
            "-0.65974, -0.630341, -0.600477, -0.56631, -0.539749, -0.515937, -0.49517, -0.477439, -0.462261, -0.4486, -0.43661, -0.425836, -0.416914, -0.41003, -0.405581, -0.404121, -0.402849, -0.399446, -0.393054, -0.384576, -0.37247, -0.359111, -0.345314, -0.33115, -0.272476, -0.21317, -0.154367", \
            "-0.712106, -0.682952, -0.653503, -0.619364, -0.593158, -0.569825, -0.549495, -0.532307, -0.517647, -0.504621, -0.493127, -0.482702, -0.473544, -0.466983, -0.461619, -0.459485, -0.459946, -0.458174, -0.453566, -0.446406, -0.435217, -0.422826, -0.409427, -0.395612, -0.337658, -0.27888, -0.21998", \
            "-0.762805, -0.734193, -0.704868, -0.671298, -0.645321, -0.622142, -0.602209, -0.585678, -0.571473, -0.558962, -0.547884, -0.537862, -0.529011, -0.521954, -0.516832, -0.513663, -0.514007, -0.514664, -0.5121, -0.50666, -0.496405, -0.484582, -0.471615, -0.458154, -0.401213, -0.342928, -0.284536", \
            "-0.812193, -0.783958, -0.754733, -0.721517, -0.69574, -0.673176, -0.653491, -0.637211, -0.623786, -0.611636, -0.60106, -0.591527, -0.583252, -0.5756, -0.570827, -0.567732, -0.567068, -0.56912, -0.568211, -0.564579, -0.555775, -0.544887, -0.532331, -0.519176, -0.46325, -0.405457, -0.347526", \
            "-0.907717, -0.880359, -0.851537, -0.818665, -0.793303, -0.771154, -0.752022, -0.736496, -0.72384, -0.71285, -0.703555, -0.694716, -0.687335, -0.680799, -0.675408, -0.671458, -0.67074, -0.671929, -0.67446, -0.675098, -0.669839, -0.660889, -0.649405, -0.637263, -0.583299, -0.526446, -0.46918", \
            "-0.999207, -0.972485, -0.944299, -0.911781, -0.88671, -0.865013, -0.846451, -0.831735, -0.819524, -0.809733, -0.800903, -0.793063, -0.786665, -0.780938, -0.776026, -0.772662, -0.770507, -0.771363, -0.774375, -0.777867, -0.777531, -0.771249, -0.761663, -0.750619, -0.698296, -0.64284, -0.586373" \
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
            "-0.0373559, -0.00815087, 0.0207799, 0.0496913, 0.0783869, 0.107237, 0.136076, 0.178452, 0.219311, 0.333003, 0.43765, 0.536167, 0.69087, 0.836978, 0.975085", \
            "-0.133002, -0.102505, -0.0726613, -0.0435991, -0.015121, 0.0135072, 0.0419792, 0.0839457, 0.124303, 0.236777, 0.340448, 0.438011, 0.590651, 0.733805, 0.869684", \
            "-0.227392, -0.196775, -0.16696, -0.137608, -0.108519, -0.0795776, -0.0507576, -0.00870113, 0.0317285, 0.14439, 0.24798, 0.344857, 0.496663, 0.638769, 0.773359", \
            "-0.319616, -0.289007, -0.259589, -0.230363, -0.201305, -0.172302, -0.143352, -0.100899, -0.0603329, 0.0528767, 0.156593, 0.253523, 0.404861, 0.546668, 0.680624", \
            "-0.414709, -0.385133, -0.357132, -0.329251, -0.301368, -0.27299, -0.24439, -0.202268, -0.161444, -0.0484646, 0.0556488, 0.152862, 0.304298, 0.445845, 0.579697", \
            "-0.497744, -0.469791, -0.444487, -0.419439, -0.393278, -0.366257, -0.338372, -0.296929, -0.256903, -0.14466, -0.0412939, 0.055686, 0.206685, 0.348005, 0.481458", \
            "-0.572466, -0.545488, -0.522349, -0.501239, -0.477966, -0.453016, -0.426519, -0.386199, -0.346773, -0.23588, -0.13327, -0.0369674, 0.11374, 0.254374, 0.387454", \
            "-0.643457, -0.616703, -0.594563, -0.575382, -0.556153, -0.534088, -0.509476, -0.471005, -0.432323, -0.323028, -0.221261, -0.125643, 0.0243984, 0.16475, 0.29717", \
            "-0.700284, -0.674033, -0.652261, -0.633929, -0.616602, -0.597484, -0.575026, -0.538397, -0.500917, -0.393056, -0.292254, -0.196921, -0.0476552, 0.0921792, 0.224383", \
            "-0.75536, -0.729498, -0.70821, -0.690475, -0.674149, -0.657385, -0.637427, -0.603214, -0.566894, -0.460932, -0.360953, -0.26623, -0.117599, 0.0217146, 0.153518", \
            "-0.809085, -0.783523, -0.762625, -0.745115, -0.729471, -0.714224, -0.697008, -0.665356, -0.630936, -0.526862, -0.427891, -0.333879, -0.186082, -0.0473502, 0.0841362", \
            "-0.861285, -0.836046, -0.815561, -0.798299, -0.783369, -0.769078, -0.753863, -0.725515, -0.692835, -0.591131, -0.49319, -0.399712, -0.252702, -0.114496, 0.0163276", \
            "-0.912217, -0.887294, -0.867451, -0.850601, -0.835613, -0.822191, -0.808331, -0.783186, -0.752663, -0.65373, -0.556943, -0.464301, -0.318177, -0.180592, -0.0499887", \
            "-0.962004, -0.937636, -0.917981, -0.901436, -0.88728, -0.873993, -0.861002, -0.838722, -0.810755, -0.714887, -0.619234, -0.527407, -0.382051, -0.245078, -0.11514", \
            "-1.05856, -1.03502, -1.01601, -1.00051, -0.986842, -0.974459, -0.962629, -0.944329, -0.921557, -0.833013, -0.740302, -0.650114, -0.506602, -0.37075, -0.241939" \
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
