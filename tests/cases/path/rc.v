module rc (clk, reset_b, d);
  input clk;
  input reset_b;
  input d;

  sg13g2_dfrbp_2 u1 (.CLK(clk), .D(d), .RESET_B(reset_b), .Q(), .Q_N());
endmodule
