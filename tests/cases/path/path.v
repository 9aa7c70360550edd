module path (clk, reset_b, d);
  input clk;
  input reset_b;
  input d;

  wire q1;

  sg13g2_dfrbp_2 u1 (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(q1), .Q_N());
  sg13g2_dfrbp_2 u2 (.CLK(clk), .D(q1), .RESET_B(reset_b), .Q(), .Q_N());
endmodule
