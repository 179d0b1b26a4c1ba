// -----------------------------------------------------------------------------
// llaclk_clock_monitor.sv  Dead clk_div detection on pclk
// -----------------------------------------------------------------------------

module llaclk_clock_monitor #(
    parameter int DEAD_CYCLES = 1000
) (
    input  logic pclk,
    input  logic clk_div,
    input  logic rst_n,
    input  logic reset_div_n,
    input  logic enable,
    output logic clk_dead
);

    // Activity beat
    // A bit that toggles every four clk_div cycles stays stable for two pclk
    // cycles, so pclk can synchronise it.
    logic [2:0] beat;

    always_ff @(posedge clk_div or negedge reset_div_n)
        if (!reset_div_n)
            beat <= 3'd0;
        else
            beat <= beat + 3'd1;

    // Idle time on pclk
    logic       reset_n;
    logic       beat_meta;
    logic       beat_sync;
    logic       beat_last;
    logic       enable_meta;
    logic       enable_sync;
    logic [9:0] idle;

    llaclk_reset_sync reset_synchroniser (
        .clk (pclk), .rst_n (rst_n), .rst_sync_n (reset_n));

    always_ff @(posedge pclk or negedge reset_n)
        if (!reset_n) begin
            beat_meta   <= 1'b0;
            beat_sync   <= 1'b0;
            beat_last   <= 1'b0;
            enable_meta <= 1'b0;
            enable_sync <= 1'b0;
            idle        <= 10'd0;
            clk_dead    <= 1'b0;
        end else begin
            beat_meta   <= beat[2];
            beat_sync   <= beat_meta;
            beat_last   <= beat_sync;
            enable_meta <= enable;
            enable_sync <= enable_meta;

            if (!enable_sync || beat_sync != beat_last)
                idle <= 10'd0;
            else if (idle != DEAD_CYCLES[9:0])
                idle <= idle + 10'd1;

            clk_dead <= enable_sync && idle == DEAD_CYCLES[9:0];
        end

endmodule
