module scan_reset_path (clk, d);
  input clk;
  input d;

  wire q1;

  // u1 is never cleared, and its Q releases the clear of the scan flip-flop u2
  sg13g2_dfrbp_2 u1 (.CLK(clk), .D(d), .RESET_B(1'b1), .Q(q1), .Q_N());
  sg13g2_sdfrbpq_1 u2 (.CLK(clk), .D(d), .RESET_B(q1), .SCD(1'b0), .SCE(1'b0), .Q());
endmodule
