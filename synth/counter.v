// Gated counter with sample latches, a load register and a scan flag
module counter (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    input  wire       sample_n,
    input  wire       load,
    input  wire [3:0] data,
    input  wire       capture,
    input  wire       status,
    input  wire       scan_enable,
    input  wire       scan_in,
    output reg  [3:0] count,
    output reg  [3:0] sample,
    output reg  [3:0] held,
    output wire       scan_out
);

    wire gated_clk;
    wire scan_clk;

    // Stop the counter's clock while enable is low.
    sky130_fd_sc_hd__dlclkp_4 clock_gate (
        .CLK  (clk),
        .GATE (enable),
        .GCLK (gated_clk)
    );

    // count on the gated clock
    always @(posedge gated_clk or negedge rst_n) begin
        if (!rst_n)
            count <= 4'd0;
        else
            count <= count + 4'd1;
    end

    // Follow the count while sample_n is low and hold it while sample_n is high, so that a
    // reader in another clock domain sees a steady value.
    always_latch begin
        if (!sample_n)
            sample <= count;
    end

    // load data on clk while load is high
    always @(posedge clk) begin
        if (load)
            held <= data;
    end

    // Clock the status flag while capture is high, and on every cycle while scan_enable is
    // high, so that a scan shift never stalls.
    sky130_fd_sc_hd__sdlclkp_2 scan_clock_gate (
        .CLK  (clk),
        .GATE (capture),
        .SCE  (scan_enable),
        .GCLK (scan_clk)
    );

    // status flag, shifted out from scan_in while scan_enable is high
    sky130_fd_sc_hd__sdfxtp_2 status_flag (
        .CLK (scan_clk),
        .D   (status),
        .SCD (scan_in),
        .SCE (scan_enable),
        .Q   (scan_out)
    );

endmodule
