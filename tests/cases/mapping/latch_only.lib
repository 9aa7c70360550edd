library (anvet_sg13g2_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);

  cell (sg13g2_dlhq_1) {
    area : 30.0;
    latch (IQ,IQN) {
      enable : "GATE";
      data_in : "D";
    }
    pin (GATE) {
      direction : "input";
      clock : true;
      capacitance : 0.002;
    }
    pin (D) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (Q) {
      direction : "output";
      function : "IQ";
    }
  }
}
