// Flop, transparent latch, flop
module path_latch (clk, d, rst_n, gate_n, q);
  input clk;
  input d;
  input rst_n;
  input gate_n;
  output q;

  wire launch_q;
  wire latch_q;

  sky130_fd_sc_hd__dfrtp_1 launch (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(launch_q));
  sky130_fd_sc_hd__dlxtn_1 latch (.D(launch_q), .GATE_N(gate_n), .Q(latch_q));
  sky130_fd_sc_hd__dfrtp_1 capture (.CLK(clk), .D(latch_q), .RESET_B(rst_n), .Q(q));
endmodule
