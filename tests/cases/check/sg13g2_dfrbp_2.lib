/* Generated file, written by "anvet merge typ_1p20V_25C" from per-cell files of "anvet corner". */
/* Recovery and removal of RESET_B added by tests/cases/check/release_tables.py from the run record of run AM at the starting grid points. */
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
  lu_table_template (CONSTRAINT_4x4) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ( \
      "0.0186, 0.51636, 1.263, 2.5074" \
    );
    index_2 ( \
      "0.0186, 0.51636, 1.263, 2.5074" \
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
            "0.220387, 0.2277, 0.232783, 0.245321, 0.274507, 0.316465, 0.386845, 0.505418, 0.703487, 1.0335", \
            "0.253786, 0.261087, 0.266168, 0.278699, 0.307873, 0.349834, 0.420221, 0.538831, 0.736842, 1.06688", \
            "0.280496, 0.287799, 0.292885, 0.305423, 0.334611, 0.376557, 0.446937, 0.565557, 0.763433, 1.09356", \
            "0.320423, 0.327709, 0.332786, 0.345333, 0.374512, 0.416442, 0.486825, 0.605422, 0.80347, 1.13347", \
            "0.377167, 0.384477, 0.38958, 0.402127, 0.431321, 0.473207, 0.543534, 0.662115, 0.860174, 1.19022", \
            "0.457149, 0.46446, 0.469556, 0.482054, 0.511183, 0.553054, 0.623354, 0.741924, 0.93986, 1.26995", \
            "0.569492, 0.576421, 0.581255, 0.593463, 0.622311, 0.664005, 0.734275, 0.852845, 1.05082, 1.3808" \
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
            "0.020609, 0.031574, 0.040376, 0.059649, 0.103141, 0.164768, 0.267604, 0.440315, 0.728129, 1.20753", \
            "0.020614, 0.031601, 0.040381, 0.059661, 0.103132, 0.164771, 0.26762, 0.440363, 0.728023, 1.20759", \
            "0.020614, 0.031583, 0.040382, 0.059652, 0.103123, 0.164771, 0.267615, 0.440292, 0.728345, 1.20733", \
            "0.02064, 0.031603, 0.040404, 0.059675, 0.10314, 0.164765, 0.267625, 0.44031, 0.728155, 1.20764", \
            "0.020667, 0.031636, 0.04041, 0.059677, 0.103142, 0.164713, 0.267588, 0.440346, 0.728608, 1.20745", \
            "0.020753, 0.031742, 0.040484, 0.059723, 0.103149, 0.164782, 0.267633, 0.440319, 0.728147, 1.20739", \
            "0.021174, 0.03227, 0.040951, 0.059984, 0.103246, 0.164781, 0.267664, 0.44032, 0.728461, 1.20738" \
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
            "0.187264, 0.194869, 0.200995, 0.213454, 0.238448, 0.272527, 0.328935, 0.423639, 0.581316, 0.84173", \
            "0.220733, 0.228344, 0.234461, 0.246924, 0.271926, 0.306002, 0.362426, 0.457177, 0.614806, 0.875686", \
            "0.247239, 0.254843, 0.260963, 0.273425, 0.298437, 0.332507, 0.388919, 0.483513, 0.64121, 0.90258", \
            "0.28578, 0.293391, 0.299504, 0.311962, 0.336973, 0.371043, 0.427462, 0.522187, 0.679835, 0.941769", \
            "0.338924, 0.346516, 0.352635, 0.365105, 0.390117, 0.424199, 0.480589, 0.575092, 0.732986, 0.995429", \
            "0.408781, 0.416358, 0.422477, 0.434947, 0.459969, 0.494041, 0.550471, 0.645253, 0.80289, 1.0655", \
            "0.49848, 0.50605, 0.51218, 0.52463, 0.54966, 0.58376, 0.64018, 0.73481, 0.89252, 1.1553" \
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
            "0.017078, 0.025845, 0.033334, 0.04837, 0.080541, 0.125903, 0.202183, 0.330917, 0.54463, 0.900316", \
            "0.017075, 0.025851, 0.033327, 0.048362, 0.080528, 0.125915, 0.202331, 0.330716, 0.544698, 0.900143", \
            "0.017074, 0.025845, 0.033333, 0.048436, 0.080558, 0.125879, 0.202315, 0.330979, 0.544485, 0.900182", \
            "0.017079, 0.025849, 0.03332, 0.048405, 0.080454, 0.125876, 0.202194, 0.330708, 0.544591, 0.900129", \
            "0.017076, 0.025852, 0.03334, 0.048403, 0.080451, 0.125965, 0.202058, 0.330709, 0.544703, 0.899977", \
            "0.017081, 0.02585, 0.033341, 0.048402, 0.080564, 0.125918, 0.202317, 0.33085, 0.544025, 0.899886", \
            "0.01704, 0.02582, 0.03331, 0.04837, 0.08052, 0.12596, 0.20224, 0.33099, 0.54465, 0.90029" \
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
            "0.28352, 0.28827, 0.29246, 0.30331, 0.32731, 0.36087, 0.41702, 0.51142, 0.66901, 0.92973", \
            "0.31669, 0.32144, 0.32563, 0.33648, 0.36049, 0.39404, 0.45019, 0.54461, 0.70212, 0.96326", \
            "0.34546, 0.35021, 0.35439, 0.36525, 0.38925, 0.42281, 0.47894, 0.57335, 0.73093, 0.99229", \
            "0.38833, 0.39308, 0.39865, 0.41112, 0.43612, 0.47022, 0.52663, 0.62147, 0.77909, 1.03917", \
            "0.47662, 0.48405, 0.49015, 0.50261, 0.52761, 0.56168, 0.61816, 0.71281, 0.87057, 1.13188", \
            "0.60273, 0.61008, 0.61614, 0.62855, 0.65353, 0.6876, 0.74399, 0.83883, 0.99644, 1.25876", \
            "0.77096, 0.77817, 0.78416, 0.7965, 0.82141, 0.85547, 0.91184, 1.00665, 1.16415, 1.42702" \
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
            "0.02018, 0.02942, 0.03621, 0.05025, 0.08157, 0.12649, 0.20251, 0.33088, 0.54473, 0.9003", \
            "0.02018, 0.02941, 0.03621, 0.05028, 0.08157, 0.12649, 0.20252, 0.33092, 0.54464, 0.90017", \
            "0.02018, 0.02944, 0.03622, 0.05028, 0.08155, 0.12646, 0.2025, 0.33097, 0.54465, 0.90022", \
            "0.02018, 0.02944, 0.03621, 0.05029, 0.08158, 0.12649, 0.20251, 0.33093, 0.5449, 0.90033", \
            "0.02019, 0.02942, 0.03622, 0.05025, 0.08147, 0.1264, 0.20231, 0.33099, 0.54488, 0.90029", \
            "0.02023, 0.02947, 0.03625, 0.05031, 0.08158, 0.12649, 0.20253, 0.3309, 0.54451, 0.9003", \
            "0.02028, 0.02955, 0.0363, 0.05037, 0.08159, 0.12648, 0.20253, 0.33094, 0.54461, 0.90027" \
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
            "0.12425, 0.141713, 0.154744, 0.176543, 0.213622, 0.258726, 0.33063, 0.450177, 0.648557, 0.978812", \
            "0.157735, 0.175194, 0.188212, 0.210015, 0.247087, 0.29218, 0.364073, 0.483536, 0.682009, 1.01225", \
            "0.184238, 0.201697, 0.214715, 0.236514, 0.273584, 0.318672, 0.390545, 0.510201, 0.708459, 1.03876", \
            "0.222764, 0.240224, 0.253254, 0.275051, 0.312106, 0.357203, 0.429092, 0.548648, 0.747027, 1.0772", \
            "0.275878, 0.293334, 0.306374, 0.328187, 0.365259, 0.41033, 0.482186, 0.601546, 0.800147, 1.13043", \
            "0.345821, 0.363202, 0.37622, 0.39802, 0.435098, 0.480196, 0.552085, 0.6716, 0.87003, 1.20026", \
            "0.43578, 0.45306, 0.466, 0.48767, 0.52467, 0.56975, 0.64168, 0.76128, 0.95954, 1.28993" \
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
            "0.023383, 0.036741, 0.048604, 0.070955, 0.113246, 0.171673, 0.271536, 0.443331, 0.730327, 1.20971", \
            "0.02338, 0.036723, 0.048599, 0.070941, 0.113224, 0.171679, 0.271498, 0.44278, 0.730255, 1.2097", \
            "0.023354, 0.036715, 0.048591, 0.070941, 0.113258, 0.171656, 0.271454, 0.443106, 0.730705, 1.20971", \
            "0.023361, 0.036736, 0.0486, 0.070948, 0.113169, 0.171573, 0.271536, 0.442757, 0.730363, 1.20956", \
            "0.023384, 0.036762, 0.048641, 0.070971, 0.113207, 0.171705, 0.2714, 0.442902, 0.730172, 1.20969", \
            "0.023265, 0.036707, 0.048596, 0.070997, 0.113333, 0.171744, 0.271495, 0.443011, 0.730294, 1.20962", \
            "0.02325, 0.03659, 0.04842, 0.07076, 0.11315, 0.17166, 0.27153, 0.44337, 0.73074, 1.20971" \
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
            "0.143441, 0.164456, 0.179825, 0.204385, 0.242726, 0.284145, 0.344882, 0.441397, 0.599926, 0.862977", \
            "0.176822, 0.197821, 0.2132, 0.237758, 0.276106, 0.31753, 0.378275, 0.47476, 0.633313, 0.896405", \
            "0.203558, 0.224552, 0.239909, 0.264459, 0.302811, 0.344252, 0.405003, 0.501528, 0.659969, 0.923158", \
            "0.243438, 0.264427, 0.279768, 0.304327, 0.342706, 0.384156, 0.444917, 0.541462, 0.700001, 0.963136", \
            "0.300324, 0.321248, 0.336545, 0.361059, 0.399447, 0.440935, 0.501734, 0.59824, 0.756791, 1.01995", \
            "0.379896, 0.400987, 0.416347, 0.440895, 0.479338, 0.520866, 0.581706, 0.678292, 0.836715, 1.09994", \
            "0.488652, 0.511059, 0.527064, 0.552236, 0.591124, 0.632819, 0.693792, 0.790446, 0.949054, 1.21216" \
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
            "0.031484, 0.045622, 0.057113, 0.076817, 0.108604, 0.148904, 0.217831, 0.340326, 0.55135, 0.905562", \
            "0.031512, 0.045676, 0.057145, 0.076848, 0.108627, 0.148903, 0.217831, 0.340528, 0.551307, 0.905436", \
            "0.031489, 0.045677, 0.057159, 0.076879, 0.108607, 0.14891, 0.217837, 0.340084, 0.550982, 0.905751", \
            "0.031586, 0.045811, 0.057306, 0.077014, 0.108726, 0.14897, 0.217844, 0.340252, 0.551357, 0.905633", \
            "0.0317, 0.04593, 0.057429, 0.077126, 0.108786, 0.149126, 0.217797, 0.340498, 0.551062, 0.905676", \
            "0.033062, 0.04694, 0.058274, 0.07774, 0.109176, 0.149223, 0.218107, 0.34046, 0.550479, 0.905632", \
            "0.038185, 0.051554, 0.062181, 0.080703, 0.111044, 0.150434, 0.218693, 0.340726, 0.551533, 0.905639" \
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
            "0.20181, 0.22463, 0.24107, 0.26724, 0.30903, 0.35704, 0.43057, 0.55063, 0.74929, 1.07985", \
            "0.23497, 0.25779, 0.27424, 0.30041, 0.3422, 0.39021, 0.46374, 0.5838, 0.78257, 1.11304", \
            "0.26374, 0.28657, 0.30301, 0.32918, 0.37095, 0.41897, 0.49249, 0.61255, 0.81124, 1.14181", \
            "0.32332, 0.34042, 0.35301, 0.37407, 0.4138, 0.46182, 0.53534, 0.65541, 0.8542, 1.18467", \
            "0.41458, 0.43181, 0.44445, 0.46553, 0.50168, 0.54649, 0.61839, 0.73804, 0.93634, 1.26665", \
            "0.53999, 0.55752, 0.57028, 0.59145, 0.62766, 0.67245, 0.74428, 0.86381, 1.06208, 1.39254", \
            "0.707, 0.72504, 0.73803, 0.75939, 0.79566, 0.84048, 0.91227, 1.0319, 1.23032, 1.5606" \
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
            "0.03552, 0.05117, 0.0637, 0.08612, 0.12707, 0.18307, 0.27996, 0.44863, 0.73508, 1.21388", \
            "0.03552, 0.05116, 0.06375, 0.08614, 0.12707, 0.18307, 0.28008, 0.44861, 0.73503, 1.2139", \
            "0.03551, 0.05116, 0.06371, 0.08615, 0.1271, 0.18306, 0.27997, 0.44861, 0.73505, 1.21388", \
            "0.03554, 0.0512, 0.06379, 0.08616, 0.1271, 0.18308, 0.27997, 0.44867, 0.73509, 1.21387", \
            "0.0357, 0.05133, 0.06389, 0.08622, 0.12707, 0.18299, 0.2797, 0.44866, 0.73527, 1.21386", \
            "0.03601, 0.05159, 0.06415, 0.08644, 0.12728, 0.18316, 0.28007, 0.44828, 0.73499, 1.21388", \
            "0.03675, 0.05225, 0.06469, 0.08687, 0.12752, 0.18329, 0.28014, 0.44864, 0.73495, 1.21358" \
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
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          values ( \
            "0.116699, 0.0459961, 0.00595703, -0.0357747", \
            "0.277832, 0.19235, 0.145866, 0.100944", \
            "0.414453, 0.313281, 0.257422, 0.207292", \
            "0.556803, 0.442858, 0.378288, 0.322428" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          values ( \
            "0.119476, -0.00669556, -0.0861877, -0.166722", \
            "0.297666, 0.173317, 0.090505, 0.00652059", \
            "0.452452, 0.330186, 0.249131, 0.165017", \
            "0.62501, 0.498435, 0.42195, 0.3407" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : hold_rising;
        sdf_edges : both_edges;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          values ( \
            "-0.0418091, 0.00174561, 0.0319214, 0.0667847", \
            "-0.152291, -0.127825, -0.0984497, -0.0634888", \
            "-0.21274, -0.220553, -0.194185, -0.15981", \
            "-0.261557, -0.308081, -0.292026, -0.260385" \
          );
        }
        fall_constraint (CONSTRAINT_4x4) {
          index_1 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          values ( \
            "-0.0227966, 0.0764221, 0.141656, 0.211513", \
            "-0.164073, -0.0795414, -0.0166117, 0.0540914", \
            "-0.248057, -0.201377, -0.147569, -0.08113", \
            "-0.328634, -0.32853, -0.290288, -0.232085" \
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
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          values ( \
            "0.125886, 0.0553897, 0.0153761, -0.0262956", \
            "0.279254, 0.198829, 0.155602, 0.112608", \
            "0.424814, 0.332276, 0.282463, 0.235546", \
            "0.603273, 0.501072, 0.444243, 0.392653" \
          );
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : removal_rising;
        sdf_edges : both_edges;
        rise_constraint (CONSTRAINT_4x4) {
          index_1 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          index_2 ( \
            "0.0186, 0.51636, 1.263, 2.5074" \
          );
          values ( \
            "-0.1005, -0.04225, -0.007125, 0.0309167", \
            "-0.248511, -0.18189, -0.145333, -0.106833", \
            "-0.382207, -0.308957, -0.269332, -0.22929", \
            "-0.540446, -0.466172, -0.424885, -0.383885" \
          );
        }
      }
    }
  }
}
