library (anvet_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);

  cell (sg13g2_dfrbp_2) {
    area : 50.0;
    ff (IQ,IQN) {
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
      capacitance : 0.002;
    }
    pin (RESET_B) {
      direction : "input";
      capacitance : 0.005;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
    pin (Q_N) {
      direction : "output";
      function : "IQN";
    }
  }
}
