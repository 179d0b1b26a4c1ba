// -----------------------------------------------------------------------------
// llaclk_control.sv  PLL control logic top level
// -----------------------------------------------------------------------------

module llaclk_control (
    input  logic       rst_n,
    input  logic       clk_div,
    input  logic       ref_in,
    input  logic       pclk,
    input  logic       enable,
    input  logic       hold,
    input  logic       up,
    input  logic       dn,
    input  logic       override,
    input  logic [4:0] code,
    input  logic       relock,
    output logic [4:0] band,
    output logic       preset,
    output logic       arm,
    output logic       lock,
    output logic       div_rst,
    output logic [2:0] state,
    output logic       cal_fail,
    output logic       ref_lost,
    output logic       clk_dead,
    output logic [9:0] count,
    output logic [3:0] searches,
    output logic [9:0] compare_lower,
    output logic [9:0] compare_upper
);

    // -------------------------------------------------------------------------
    // Reference side
    // -------------------------------------------------------------------------

    logic [1:0] gray;
    logic       realign;
    logic       realigned;

    llaclk_prescaler prescaler (
        .ref_in       (ref_in),
        .rst_n        (rst_n),
        .release_hold (clk_dead),
        .realign      (realign),
        .gray         (gray),
        .div_rst      (div_rst),
        .realigned    (realigned)
    );

    // -------------------------------------------------------------------------
    // Synchronisers into clk_div
    // -------------------------------------------------------------------------

    // en stops the divider, so ENABLE cannot reach the controller through a
    // synchroniser on clk_div. ENABLE low holds the clk_div domain in reset
    // instead, asserted at once and released on the second clk_div edge.
    logic reset_div_n;

    llaclk_reset_sync reset_synchroniser (
        .clk (clk_div), .rst_n (rst_n & enable), .rst_sync_n (reset_div_n));

    logic realigned_sync;
    logic up_sync;

    llaclk_sync realigned_synchroniser (
        .clk (clk_div), .rst_n (reset_div_n), .d (realigned), .q (realigned_sync));
    llaclk_sync up_synchroniser (
        .clk (clk_div), .rst_n (reset_div_n), .d (up), .q (up_sync));

    // hold and the PFD pulses sampled on the falling edge
    // A normal PFD pulse ends within a nanosecond of the clk_div rising edge,
    // so a pulse still high at the falling edge marks a large phase error,
    // and hold reaches the sequencer half a cycle sooner than through two
    // rising-edge flops. clk_div is high for a third of its period, so DN is
    // seen late beyond 3.3 ns but UP only beyond 6.7 ns, and a loop pinned
    // with the VCO slow walks past the phase condition more slowly than one
    // pinned with the VCO fast. The rising-edge stage gives each sample
    // two thirds of a period to settle before anything uses it.
    logic hold_meta;
    logic hold_sync;
    logic late_meta;
    logic phase_late;

    always_ff @(negedge clk_div or negedge reset_div_n)
        if (!reset_div_n) begin
            hold_meta <= 1'b0;
            late_meta <= 1'b0;
        end else begin
            hold_meta <= hold;
            late_meta <= up | dn;
        end

    always_ff @(posedge clk_div or negedge reset_div_n)
        if (!reset_div_n) begin
            hold_sync  <= 1'b0;
            phase_late <= 1'b0;
        end else begin
            hold_sync  <= hold_meta;
            phase_late <= late_meta;
        end

    // -------------------------------------------------------------------------
    // Controller
    // -------------------------------------------------------------------------

    // override, code and relock arrive already synchronised to clk_div.

    logic [1:0] steps;
    logic       empty;
    logic       missing;
    logic       irregular;

    llaclk_reference_monitor reference_monitor (
        .clk_div   (clk_div),
        .rst_n     (reset_div_n),
        .gray      (gray),
        .locked    (lock),
        .armed     (arm),
        .late      (phase_late),
        .pause     (realign),
        .steps     (steps),
        .empty     (empty),
        .missing   (missing),
        .irregular (irregular)
    );

    llaclk_sequencer sequencer (
        .clk_div       (clk_div),
        .rst_n         (reset_div_n),
        .hold          (hold_sync),
        .phase_late    (phase_late),
        .up_late       (up_sync),
        .steps         (steps),
        .empty         (empty),
        .missing       (missing),
        .irregular     (irregular),
        .realigned     (realigned_sync),
        .override      (override),
        .code          (code),
        .relock        (relock),
        .band          (band),
        .preset        (preset),
        .arm           (arm),
        .lock          (lock),
        .realign       (realign),
        .state         (state),
        .cal_fail      (cal_fail),
        .ref_lost      (ref_lost),
        .count         (count),
        .searches      (searches),
        .compare_lower (compare_lower),
        .compare_upper (compare_upper)
    );

    // -------------------------------------------------------------------------
    // Dead clk_div
    // -------------------------------------------------------------------------

    llaclk_clock_monitor clock_monitor (
        .pclk        (pclk),
        .clk_div     (clk_div),
        .rst_n       (rst_n),
        .reset_div_n (reset_div_n),
        .enable      (enable),
        .clk_dead    (clk_dead)
    );

endmodule
