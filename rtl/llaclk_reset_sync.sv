// -----------------------------------------------------------------------------
// llaclk_reset_sync.sv  Reset synchroniser for one clock domain
// -----------------------------------------------------------------------------

module llaclk_reset_sync (
    input  logic clk,
    input  logic rst_n,
    output logic rst_sync_n
);

    // Asserted at once through the asynchronous clear, released on the second
    // clock edge after rst_n rises. A domain whose clock never runs stays
    // in reset, which keeps its outputs at their safe values.
    logic meta;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            meta       <= 1'b0;
            rst_sync_n <= 1'b0;
        end else begin
            meta       <= 1'b1;
            rst_sync_n <= meta;
        end

endmodule
