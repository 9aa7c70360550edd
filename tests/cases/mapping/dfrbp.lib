library (anvet_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;

  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.5");
    index_2 ("0.002, 0.2");
  }

  cell (sg13g2_dfrbp_2) {
    area : 50.0;
    ff (IQ,IQN) {
      clear : "!RESET_B";
      clocked_on : "CLK";
      next_state : "D";
    }
    pin (CLK) {
      direction : "input";
      clock : true;
      capacitance : 0.003;
    }
    pin (D) {
      direction : "input";
      nextstate_type : "data";
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          index_1 ("0.05, 0.5");
          index_2 ("0.002, 0.2");
          values ("0.21, 0.48", "0.27, 0.55");
        }
        cell_fall (delay_2x2) {
          index_1 ("0.05, 0.5");
          index_2 ("0.002, 0.2");
          values ("0.19, 0.41", "0.24, 0.46");
        }
      }
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
  }
}
