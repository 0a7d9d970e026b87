// Launch and capture flop pair
module path_dfrtp (clk, d, rst_n, q);
  input clk;
  input d;
  input rst_n;
  output q;

  wire launch_q;

  sky130_fd_sc_hd__dfrtp_1 launch (.CLK(clk), .D(d), .RESET_B(rst_n), .Q(launch_q));
  sky130_fd_sc_hd__dfrtp_1 capture (.CLK(clk), .D(launch_q), .RESET_B(rst_n), .Q(q));
endmodule
