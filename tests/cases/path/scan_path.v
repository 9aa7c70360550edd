module scan_path (clk, reset_b, d);
  input clk;
  input reset_b;
  input d;

  wire q1;

  sg13g2_dfrbp_2 u1 (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q1), .Q_N());

  // SCE low passes D, and SCD is held low beside it
  sg13g2_sdfrbpq_1 u2 (.CLK(clk), .D(q1), .RESET_B(reset_b), .SCD(1'b0), .SCE(1'b0), .Q());
endmodule
