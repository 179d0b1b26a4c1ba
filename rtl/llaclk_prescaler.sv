// -----------------------------------------------------------------------------
// llaclk_prescaler.sv  Reference prescaler and divider realignment
// -----------------------------------------------------------------------------

module llaclk_prescaler (
    input  logic       ref_in,
    input  logic       rst_n,
    input  logic       release_hold,
    input  logic       realign,
    output logic [1:0] gray,
    output logic       div_rst,
    output logic       realigned
);

    // Reset synchronisers
    // The realignment flops have their own, which release_hold also clears,
    // so that a dead-clock release leaves the Gray count running.
    logic reset_n;
    logic clear_n;

    llaclk_reset_sync reset_synchroniser (
        .clk (ref_in), .rst_n (rst_n), .rst_sync_n (reset_n));
    llaclk_reset_sync clear_synchroniser (
        .clk (ref_in), .rst_n (rst_n & ~release_hold), .rst_sync_n (clear_n));

    // Gray count of reference edges
    // One bit changes on each edge, so the clk_div side can sample the pair
    // at any phase and read either the old or the new count, never a third.
    always_ff @(posedge ref_in or negedge reset_n)
        if (!reset_n)
            gray <= 2'b00;
        else
            gray <= {gray[0], ~gray[1]};

    // Divider realignment
    // clk_div stops while div_rst is high, so only a reference edge can end
    // the pause. If the reference stops as well, the dead-clock monitor clears
    // these flops through release_hold, which lets the divider run again.
    logic request_meta;
    logic request;

    always_ff @(posedge ref_in or negedge clear_n)
        if (!clear_n) begin
            request_meta <= 1'b0;
            request      <= 1'b0;
            div_rst      <= 1'b0;
            realigned    <= 1'b0;
        end else begin
            request_meta <= realign;
            request      <= request_meta;

            if (div_rst) begin
                div_rst   <= 1'b0;
                realigned <= 1'b1;
            end else if (request && !realigned) begin
                div_rst   <= 1'b1;
            end else if (!request) begin
                realigned <= 1'b0;
            end
        end

endmodule
