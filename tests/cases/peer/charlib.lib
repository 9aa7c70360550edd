library (charlib_peer_case) {
  technology : cmos;
  delay_model : table_lookup;
  bus_naming_style : "%s-%d";

  /* Units */
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1Ohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit : "1pF";

  /* Table Templates */
  lu_table_template (delay_template_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.25");
    index_2 ("0.01, 0.035");
  }
  lu_table_template (setup_template_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.1, 0.2");
    index_2 ("0.1, 0.4");
  }

  /* SG13G2_PEER_CASE */
  cell (SG13G2_PEER_CASE) {
    area : 0;
    pin (Q) {
      direction : output;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("0.1, 0.25");
          index_2 ("0.01, 0.035");
          values ( \
            "0.095, 0.175", \
            "0.1795, 0.29184375");
        }
        cell_fall (delay_template_2x2) {
          index_1 ("0.1, 0.5");
          index_2 ("0.01, 0.02");
          values ( \
            "0.200, 0.200", \
            "0.200, 0.200");
        }
      }
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        when : "!SCE";
        cell_rise (delay_template_2x2) {
          index_1 ("0.1, 0.25");
          index_2 ("0.01, 0.035");
          values ( \
            "0.1, 0.2", \
            "0.3, 0.4");
        }
      }
      timing () {
        related_pin : "Q";
        timing_type : rising_edge;
        cell_rise (delay_template_2x2) {
          index_1 ("0.1, 0.25");
          index_2 ("0.01, 0.035");
          values ( \
            "0.5, 0.6", \
            "0.7, 0.8");
        }
      }
    }
    pin (D) {
      direction : input;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (setup_template_2x2) {
          index_1 ("0.1, 0.2");
          index_2 ("0.1, 0.4");
          values ( \
            "0.030, 0.105", \
            "0.066, 0.108");
        }
      }
    }
  }
}
