// Flop for the constraint sigma test
module sta_constraint_sigma (d, clk, q);
  input d;
  input clk;
  output q;

  sky130_fd_sc_hd__dfrtp_1 flop (.D(d), .CLK(clk), .RESET_B(1'b1), .Q(q));
endmodule
