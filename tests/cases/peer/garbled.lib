library (charlib_typ_1p20V_25C) {
  time_unit : "1ns";
  cell (SG13G2_DFRBP_2) {
    pin (Q) {
      timing () {
        related_pin : "CLK";
        cell_rise (delay_template_7x7) {
          values ("0.1, 0.2",
