// Gated counter with sample latches
module counter (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       enable,
    input  wire       sample_n,
    output reg  [3:0] count,
    output reg  [3:0] sample
);

    wire gated_clk;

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

endmodule
