// Scan clock gate, scan flop, enable flop
module path_scan (clk, gate, sce, d, scd, de, q);
  input clk;
  input gate;
  input sce;
  input d;
  input scd;
  input de;
  output q;

  wire gclk;
  wire launch_q;

  sky130_fd_sc_hd__sdlclkp_2 clock_gate (.CLK(clk), .GATE(gate), .SCE(sce), .GCLK(gclk));
  sky130_fd_sc_hd__sdfxtp_2 launch (.CLK(gclk), .D(d), .SCD(scd), .SCE(sce), .Q(launch_q));
  sky130_fd_sc_hd__edfxtp_1 capture (.CLK(clk), .D(launch_q), .DE(de), .Q(q));
endmodule
