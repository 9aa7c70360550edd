/* Generated file, written by "anvet merge typ_1p20V_25C" from per-cell files of "anvet corner". */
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
            "0.224414, 0.231162, 0.235753, 0.247513, 0.275726, 0.317016, 0.387017, 0.505492, 0.703371, 1.0335", \
            "0.253769, 0.261081, 0.266153, 0.278684, 0.307884, 0.349827, 0.420211, 0.538792, 0.736802, 1.06688", \
            "0.280457, 0.287766, 0.292858, 0.305406, 0.334585, 0.376551, 0.446942, 0.565599, 0.763484, 1.09356", \
            "0.320413, 0.327708, 0.332793, 0.345337, 0.374509, 0.41645, 0.486857, 0.605442, 0.803388, 1.13347", \
            "0.377151, 0.384467, 0.389583, 0.402124, 0.431314, 0.473194, 0.543536, 0.662076, 0.860144, 1.19022", \
            "0.457151, 0.464448, 0.469547, 0.482053, 0.511172, 0.553042, 0.623336, 0.741866, 0.939837, 1.26995", \
            "0.569474, 0.576409, 0.581238, 0.593436, 0.622262, 0.664007, 0.734252, 0.852734, 1.05083, 1.3808" \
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
            "0.020657, 0.031614, 0.040411, 0.059666, 0.103131, 0.164768, 0.267599, 0.440306, 0.7283, 1.20753", \
            "0.020613, 0.031565, 0.040383, 0.059651, 0.103131, 0.16477, 0.267591, 0.440312, 0.728178, 1.20759", \
            "0.020616, 0.031589, 0.040383, 0.059653, 0.103131, 0.164768, 0.267614, 0.44025, 0.728266, 1.20733", \
            "0.020653, 0.031605, 0.040404, 0.059673, 0.103127, 0.164764, 0.267631, 0.440304, 0.728204, 1.20764", \
            "0.020656, 0.031614, 0.040421, 0.059667, 0.103142, 0.164734, 0.267512, 0.440313, 0.728477, 1.20745", \
            "0.020761, 0.031737, 0.040481, 0.059713, 0.103147, 0.164779, 0.267633, 0.440321, 0.7284, 1.20739", \
            "0.021175, 0.032262, 0.040952, 0.059984, 0.103242, 0.164819, 0.267677, 0.440317, 0.728372, 1.20738" \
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
            "0.190041, 0.19735, 0.203231, 0.215343, 0.239866, 0.273447, 0.329413, 0.423673, 0.580996, 0.84173", \
            "0.221253, 0.22882, 0.234909, 0.247303, 0.272217, 0.306194, 0.362534, 0.457083, 0.614589, 0.875686", \
            "0.247422, 0.255017, 0.26112, 0.273566, 0.298523, 0.332584, 0.388992, 0.483571, 0.641064, 0.90258", \
            "0.285816, 0.293412, 0.299534, 0.311993, 0.337004, 0.371055, 0.427438, 0.522251, 0.679797, 0.941769", \
            "0.338949, 0.346536, 0.352656, 0.36512, 0.390122, 0.424209, 0.480632, 0.575118, 0.732943, 0.995429", \
            "0.408788, 0.41637, 0.422479, 0.434957, 0.459961, 0.494048, 0.550477, 0.645153, 0.802881, 1.0655", \
            "0.498477, 0.506054, 0.512151, 0.524629, 0.549656, 0.583733, 0.64018, 0.7348, 0.8926, 1.1553" \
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
            "0.01716, 0.025937, 0.033389, 0.048438, 0.080542, 0.125859, 0.202246, 0.330962, 0.544922, 0.900316", \
            "0.017083, 0.025856, 0.033339, 0.0484, 0.080533, 0.125935, 0.202242, 0.330936, 0.544918, 0.900143", \
            "0.017075, 0.025858, 0.033328, 0.048402, 0.080538, 0.125946, 0.202251, 0.33094, 0.544529, 0.900182", \
            "0.017077, 0.02585, 0.033329, 0.048373, 0.080482, 0.125876, 0.202077, 0.330544, 0.544721, 0.900129", \
            "0.017076, 0.025862, 0.033337, 0.04841, 0.080538, 0.125944, 0.202068, 0.330351, 0.544559, 0.899977", \
            "0.017082, 0.025855, 0.033328, 0.048439, 0.080541, 0.125924, 0.202328, 0.330969, 0.544015, 0.899876", \
            "0.01704, 0.025826, 0.033307, 0.048368, 0.080529, 0.125928, 0.20222, 0.33099, 0.54492, 0.90029" \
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
            "0.28262, 0.28739, 0.2916, 0.30252, 0.32663, 0.36033, 0.4166, 0.51113, 0.66857, 0.92974", \
            "0.31612, 0.32086, 0.32506, 0.33595, 0.36003, 0.39365, 0.44987, 0.54437, 0.7018, 0.96326", \
            "0.34498, 0.34975, 0.35394, 0.36482, 0.38884, 0.42246, 0.47866, 0.57315, 0.73067, 0.99229", \
            "0.38792, 0.39268, 0.398216, 0.410698, 0.435758, 0.46989, 0.52639, 0.62125, 0.77858, 1.03916", \
            "0.476025, 0.48346, 0.48958, 0.50207, 0.52712, 0.56124, 0.61776, 0.71263, 0.87017, 1.13195", \
            "0.602, 0.60935, 0.61541, 0.62788, 0.65288, 0.687, 0.74348, 0.83843, 0.99613, 1.25873", \
            "0.77016, 0.77738, 0.78337, 0.79575, 0.8207, 0.8548, 0.91127, 1.00618, 1.16398, 1.42692" \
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
            "0.020176, 0.02944, 0.03622, 0.05029, 0.08155, 0.12649, 0.20251, 0.330926, 0.54472, 0.90024", \
            "0.020177, 0.02943, 0.03622, 0.05027, 0.08156, 0.12649, 0.20251, 0.3309, 0.54459, 0.90018", \
            "0.02017, 0.02941, 0.03622, 0.05028, 0.08156, 0.12649, 0.20251, 0.3309, 0.54467, 0.9003", \
            "0.02018, 0.02942, 0.03622, 0.05028, 0.08155, 0.12649, 0.20251, 0.33091, 0.54477, 0.90027", \
            "0.0202, 0.02943, 0.03622, 0.05031, 0.08148, 0.12643, 0.20253, 0.33099, 0.54491, 0.90029", \
            "0.02024, 0.02949, 0.03626, 0.05033, 0.08157, 0.12647, 0.20255, 0.33094, 0.54461, 0.90027", \
            "0.02028, 0.02955, 0.0363, 0.05035, 0.08157, 0.12648, 0.20252, 0.33096, 0.54474, 0.90023" \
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
            "0.126342, 0.143869, 0.156844, 0.178457, 0.215114, 0.259723, 0.331133, 0.450401, 0.648451, 0.978812", \
            "0.158186, 0.175635, 0.188643, 0.210399, 0.247383, 0.292366, 0.364205, 0.483738, 0.68188, 1.01225", \
            "0.184413, 0.201854, 0.214866, 0.236655, 0.273678, 0.31874, 0.390637, 0.510207, 0.708459, 1.03876", \
            "0.222795, 0.240251, 0.253281, 0.275081, 0.312138, 0.357223, 0.429063, 0.548417, 0.747026, 1.0772", \
            "0.2759, 0.293351, 0.306393, 0.328205, 0.365271, 0.410356, 0.482271, 0.601519, 0.800159, 1.13043", \
            "0.345824, 0.363212, 0.37622, 0.398028, 0.435097, 0.480202, 0.552096, 0.67172, 0.870047, 1.20026", \
            "0.435779, 0.453059, 0.465976, 0.487672, 0.524676, 0.569745, 0.64167, 0.76127, 0.95948, 1.28993" \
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
            "0.024012, 0.037298, 0.049103, 0.071301, 0.113385, 0.171584, 0.271531, 0.44305, 0.730587, 1.20971", \
            "0.023443, 0.036774, 0.048641, 0.070962, 0.113251, 0.171632, 0.271524, 0.442996, 0.73062, 1.2097", \
            "0.023383, 0.036729, 0.048602, 0.070957, 0.113239, 0.171704, 0.271491, 0.443002, 0.730714, 1.20971", \
            "0.02337, 0.036734, 0.048607, 0.070943, 0.113196, 0.171654, 0.271486, 0.442747, 0.730224, 1.20956", \
            "0.023354, 0.036762, 0.048646, 0.070972, 0.113285, 0.17173, 0.271378, 0.442742, 0.730318, 1.20969", \
            "0.023266, 0.036703, 0.048597, 0.070998, 0.113308, 0.171748, 0.271526, 0.443422, 0.730072, 1.20962", \
            "0.023256, 0.036594, 0.048409, 0.070765, 0.113165, 0.171615, 0.271534, 0.44338, 0.73058, 1.20971" \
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
            "0.147161, 0.167757, 0.182716, 0.206576, 0.243946, 0.284721, 0.345067, 0.441442, 0.599858, 0.862977", \
            "0.176787, 0.197807, 0.213181, 0.237736, 0.276088, 0.317527, 0.378283, 0.474765, 0.633292, 0.896405", \
            "0.203509, 0.224519, 0.239882, 0.264436, 0.302805, 0.344249, 0.405007, 0.50154, 0.660004, 0.923158", \
            "0.24343, 0.264427, 0.279774, 0.30433, 0.342701, 0.384162, 0.444927, 0.541466, 0.699956, 0.963136", \
            "0.300303, 0.321238, 0.336543, 0.361047, 0.399439, 0.440928, 0.501723, 0.598265, 0.756761, 1.01995", \
            "0.379896, 0.400971, 0.416338, 0.440888, 0.479328, 0.520855, 0.581688, 0.678282, 0.836769, 1.09994", \
            "0.488646, 0.511043, 0.527046, 0.552212, 0.591109, 0.632814, 0.693782, 0.790437, 0.94906, 1.21216" \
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
            "0.031945, 0.046002, 0.057418, 0.077002, 0.108625, 0.148924, 0.217835, 0.340189, 0.551061, 0.905562", \
            "0.031528, 0.04569, 0.057164, 0.076873, 0.108606, 0.148903, 0.217843, 0.340461, 0.551202, 0.905436", \
            "0.031491, 0.045663, 0.057162, 0.076896, 0.108647, 0.148923, 0.217838, 0.340295, 0.551108, 0.905751", \
            "0.031592, 0.045824, 0.057309, 0.077018, 0.108694, 0.148974, 0.217703, 0.340178, 0.551179, 0.905633", \
            "0.031721, 0.04591, 0.057432, 0.077142, 0.108793, 0.149121, 0.217735, 0.340172, 0.550935, 0.905676", \
            "0.033043, 0.04697, 0.058262, 0.077754, 0.109184, 0.149206, 0.218107, 0.340511, 0.550737, 0.905632", \
            "0.038174, 0.051558, 0.062186, 0.080714, 0.111059, 0.150398, 0.218715, 0.340827, 0.551555, 0.905639" \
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
            "0.2009, 0.22374, 0.24021, 0.26645, 0.30834, 0.35649, 0.43015, 0.55034, 0.74916, 1.07986", \
            "0.23439, 0.25722, 0.27368, 0.29988, 0.34174, 0.38981, 0.46342, 0.58359, 0.78247, 1.11304", \
            "0.26326, 0.2861, 0.30255, 0.32874, 0.37055, 0.41862, 0.49221, 0.61235, 0.81112, 1.14181", \
            "0.322866, 0.339974, 0.352581, 0.373643, 0.41345, 0.46149, 0.53508, 0.65521, 0.85408, 1.18467", \
            "0.413985, 0.43121, 0.44387, 0.46499, 0.50118, 0.54602, 0.618, 0.73771, 0.9362, 1.26658", \
            "0.53926, 0.55679, 0.56955, 0.59077, 0.627, 0.67185, 0.74377, 0.86339, 1.06187, 1.39258", \
            "0.70619, 0.72424, 0.73725, 0.75863, 0.79495, 0.8398, 0.9117, 1.03145, 1.23004, 1.56065" \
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
            "0.03551, 0.05116, 0.063741, 0.08615, 0.12708, 0.18307, 0.27997, 0.44863, 0.73506, 1.21387", \
            "0.035506, 0.051141, 0.06375, 0.08614, 0.12709, 0.18307, 0.27997, 0.44863, 0.73501, 1.2139", \
            "0.035493, 0.05117, 0.06375, 0.08615, 0.12709, 0.18307, 0.27997, 0.44862, 0.73507, 1.21388", \
            "0.03555, 0.05119, 0.06376, 0.08616, 0.12712, 0.18308, 0.27998, 0.44861, 0.73514, 1.21392", \
            "0.03566, 0.05132, 0.06386, 0.08626, 0.12708, 0.18295, 0.28005, 0.44856, 0.73529, 1.21387", \
            "0.03598, 0.05163, 0.06416, 0.08648, 0.1273, 0.18316, 0.28008, 0.44829, 0.73502, 1.21388", \
            "0.03676, 0.05225, 0.06468, 0.08686, 0.12752, 0.18328, 0.28003, 0.44865, 0.73492, 1.21358" \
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
            "0.116607, 0.0997802, 0.0890237, 0.081561, 0.0661604, 0.0552186, 0.0459875, 0.0235624, 0.00583638, -0.0173163, -0.0358403", \
            "0.179617, 0.162549, 0.151828, 0.144082, 0.127598, 0.115815, 0.106021, 0.0827556, 0.0645633, 0.0408426, 0.0218795", \
            "0.208392, 0.191765, 0.180364, 0.172139, 0.154603, 0.142046, 0.131816, 0.107674, 0.0890557, 0.0650303, 0.0457936", \
            "0.233991, 0.217259, 0.205399, 0.196691, 0.178237, 0.16504, 0.154507, 0.129309, 0.110298, 0.0858386, 0.0664801", \
            "0.277695, 0.260612, 0.248019, 0.23856, 0.218338, 0.20396, 0.192313, 0.165762, 0.145822, 0.120796, 0.100934", \
            "0.33136, 0.313745, 0.300388, 0.290125, 0.267894, 0.252135, 0.239345, 0.210525, 0.189278, 0.162788, 0.142458", \
            "0.376062, 0.357778, 0.343894, 0.333071, 0.309439, 0.292509, 0.278917, 0.248287, 0.225655, 0.198033, 0.177053", \
            "0.414274, 0.395756, 0.381499, 0.370145, 0.345197, 0.327587, 0.313187, 0.280884, 0.257435, 0.228786, 0.207348", \
            "0.469037, 0.44991, 0.435153, 0.423247, 0.39682, 0.377983, 0.362659, 0.32839, 0.303622, 0.273408, 0.250924", \
            "0.515797, 0.496161, 0.481016, 0.468773, 0.441258, 0.421314, 0.405428, 0.369216, 0.343215, 0.31193, 0.288915", \
            "0.556449, 0.536701, 0.521208, 0.508588, 0.48003, 0.459419, 0.442773, 0.40527, 0.378208, 0.346178, 0.322398" \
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
            "0.119343, 0.100119, 0.0827712, 0.0686333, 0.0367625, 0.0128577, -0.00672488, -0.0311708, -0.0518974, -0.0861897, -0.130891, -0.166853", \
            "0.18892, 0.169761, 0.152664, 0.138744, 0.107095, 0.0829001, 0.0630481, 0.0377811, 0.016799, -0.0183239, -0.0637087, -0.100072", \
            "0.248729, 0.229898, 0.213094, 0.199266, 0.167729, 0.143491, 0.123333, 0.0979235, 0.0764053, 0.0408788, -0.00524976, -0.0422266", \
            "0.297562, 0.278901, 0.262294, 0.248586, 0.217319, 0.193307, 0.173172, 0.147794, 0.126176, 0.0904979, 0.0439154, 0.00660474", \
            "0.3292, 0.310471, 0.293977, 0.280315, 0.249285, 0.22548, 0.205461, 0.180078, 0.158597, 0.122874, 0.0761053, 0.0385955", \
            "0.35763, 0.338917, 0.322401, 0.308757, 0.277965, 0.254366, 0.234463, 0.209224, 0.187732, 0.151983, 0.105129, 0.0675223", \
            "0.408265, 0.389201, 0.37259, 0.358882, 0.328607, 0.305225, 0.285756, 0.260653, 0.239511, 0.203954, 0.15718, 0.119488", \
            "0.45225, 0.433226, 0.416473, 0.402589, 0.372157, 0.349309, 0.329979, 0.305412, 0.284469, 0.249255, 0.202611, 0.164891", \
            "0.516822, 0.497385, 0.480269, 0.466057, 0.43527, 0.412758, 0.393968, 0.369915, 0.349267, 0.314568, 0.2686, 0.23123", \
            "0.573716, 0.553742, 0.536151, 0.521395, 0.490021, 0.467559, 0.449405, 0.425668, 0.405588, 0.371495, 0.326149, 0.289176", \
            "0.624727, 0.604576, 0.586582, 0.57131, 0.539038, 0.51642, 0.498299, 0.475227, 0.455344, 0.421896, 0.377239, 0.340688" \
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
            "-0.0419502, -0.0320803, -0.0258496, -0.0215546, -0.018153, -0.0141887, -0.0105514, -0.0072408, -0.00260873, 0.00163007, 0.0181309, 0.0317069, 0.0508297, 0.066661", \
            "-0.0863602, -0.0766722, -0.0707158, -0.0664152, -0.0630227, -0.0588659, -0.0551732, -0.0517338, -0.0471196, -0.042623, -0.0261119, -0.0122948, 0.00735048, 0.0235807", \
            "-0.102394, -0.0936352, -0.0883524, -0.0848507, -0.0815145, -0.0776199, -0.0741535, -0.0706856, -0.0662431, -0.061951, -0.0453858, -0.0315106, -0.0120614, 0.00430779", \
            "-0.115427, -0.107338, -0.102989, -0.0998527, -0.0970063, -0.0933595, -0.0900136, -0.0866374, -0.0824058, -0.0782791, -0.061958, -0.048226, -0.0287171, -0.0124997", \
            "-0.135971, -0.128508, -0.126271, -0.124797, -0.122808, -0.119718, -0.116571, -0.113613, -0.10933, -0.1052, -0.0892336, -0.0757986, -0.056733, -0.0406248", \
            "-0.152384, -0.145073, -0.143911, -0.14474, -0.143581, -0.141189, -0.138552, -0.135788, -0.131856, -0.127981, -0.112095, -0.0987165, -0.0795427, -0.0636604", \
            "-0.166065, -0.158866, -0.158241, -0.160668, -0.161066, -0.159605, -0.157537, -0.155034, -0.151314, -0.147545, -0.132027, -0.118577, -0.0995423, -0.0836142", \
            "-0.177716, -0.170807, -0.170455, -0.173937, -0.17595, -0.175614, -0.174208, -0.172109, -0.168672, -0.164938, -0.149789, -0.136266, -0.117371, -0.101397", \
            "-0.197331, -0.19084, -0.190779, -0.195305, -0.19945, -0.202035, -0.202194, -0.200861, -0.198324, -0.195248, -0.180688, -0.167523, -0.148767, -0.132891", \
            "-0.213019, -0.206848, -0.207378, -0.212322, -0.217778, -0.222901, -0.224975, -0.224768, -0.222982, -0.220438, -0.207125, -0.194307, -0.175523, -0.159999", \
            "-0.224018, -0.218147, -0.219275, -0.224745, -0.230565, -0.237165, -0.240945, -0.241978, -0.241102, -0.238999, -0.226702, -0.21416, -0.195658, -0.180095", \
            "-0.23344, -0.22808, -0.229441, -0.235472, -0.241637, -0.249202, -0.254396, -0.256786, -0.257065, -0.25565, -0.244369, -0.232103, -0.213883, -0.198411", \
            "-0.249377, -0.24489, -0.246929, -0.253715, -0.2605, -0.26919, -0.276488, -0.28136, -0.284407, -0.284454, -0.275745, -0.264319, -0.246602, -0.231556", \
            "-0.261765, -0.257883, -0.260942, -0.268339, -0.275878, -0.285332, -0.293759, -0.300426, -0.306255, -0.308159, -0.302323, -0.292091, -0.275159, -0.260375" \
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
            "-0.0227809, -0.00106252, 0.0160212, 0.0412563, 0.0605858, 0.0763959, 0.113253, 0.141501, 0.179698, 0.211526", \
            "-0.074959, -0.0525779, -0.0351969, -0.00979755, 0.00972754, 0.0256777, 0.0624734, 0.0910853, 0.129722, 0.161916", \
            "-0.113661, -0.0928704, -0.0763521, -0.0516821, -0.0324897, -0.0170009, 0.0197717, 0.0483819, 0.0872794, 0.119831", \
            "-0.141902, -0.123475, -0.108186, -0.0846137, -0.0661786, -0.0509164, -0.0148696, 0.0133982, 0.0519867, 0.0845288", \
            "-0.164347, -0.148313, -0.134551, -0.112187, -0.0943965, -0.0797249, -0.0444614, -0.0166792, 0.0216155, 0.0540619", \
            "-0.198815, -0.187586, -0.176829, -0.15743, -0.141472, -0.127715, -0.0942091, -0.0675983, -0.0301248, 0.00203652", \
            "-0.225706, -0.218459, -0.210599, -0.194399, -0.179773, -0.167341, -0.13608, -0.110356, -0.073851, -0.0421781", \
            "-0.248223, -0.244395, -0.239017, -0.225867, -0.212939, -0.201507, -0.172245, -0.147626, -0.112217, -0.0811916", \
            "-0.264573, -0.262813, -0.2597, -0.248915, -0.237255, -0.226778, -0.199339, -0.175816, -0.141163, -0.110756", \
            "-0.279518, -0.279634, -0.278661, -0.270184, -0.259654, -0.250079, -0.224384, -0.201828, -0.168055, -0.137883", \
            "-0.306049, -0.309313, -0.311935, -0.307739, -0.299828, -0.291917, -0.269392, -0.248897, -0.216995, -0.187724", \
            "-0.329125, -0.334923, -0.34074, -0.340605, -0.33492, -0.328698, -0.309416, -0.290559, -0.260241, -0.232166" \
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
    }
  }
}
