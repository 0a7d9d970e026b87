// Clock gate into a flop clock
module path_clock_gate (clk, gate, d, rst_n, q);
  input clk;
  input gate;
  input d;
  input rst_n;
  output q;

  wire gclk;

  sky130_fd_sc_hd__dlclkp_4 clock_gate (.CLK(clk), .GATE(gate), .GCLK(gclk));
  sky130_fd_sc_hd__dfrtp_1 flop (.CLK(gclk), .D(d), .RESET_B(rst_n), .Q(q));
endmodule
