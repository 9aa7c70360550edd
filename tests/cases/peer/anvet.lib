library (anvet_peer_case) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.04");
  }
  lu_table_template (constraint_template_3x3) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.1, 0.2, 0.4");
  }
  cell (sg13g2_peer_case) {
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ("0.100, 0.130, 0.190", \
                  "0.150, 0.185, 0.250", \
                  "0.260, 0.300, 0.380");
        }
        cell_fall (delay_template_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ("0.110, 0.140, 0.200", \
                  "0.160, 0.195, 0.260", \
                  "0.270, 0.310, 0.390");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "SCE";
        cell_rise (delay_template_3x3) {
          values ("0.101, 0.131, 0.191", \
                  "0.151, 0.186, 0.251", \
                  "0.261, 0.301, 0.381");
        }
      }
      timing () {
        related_pin : "RESET_B";
        timing_type : clear;
        cell_fall (delay_template_3x3) {
          values ("0.080, 0.100, 0.150", \
                  "0.090, 0.115, 0.170", \
                  "0.120, 0.150, 0.210");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_template_3x3) {
          index_1 ("0.1, 0.2, 0.4");
          index_2 ("0.1, 0.2, 0.4");
          values ("0.050, 0.060, 0.080", \
                  "0.070, 0.085, 0.110", \
                  "0.100, 0.120, 0.160");
        }
      }
    }
  }
}
