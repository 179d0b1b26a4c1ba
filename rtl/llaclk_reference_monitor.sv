// -----------------------------------------------------------------------------
// llaclk_reference_monitor.sv  Reference edge check in the clk_div domain
// -----------------------------------------------------------------------------

module llaclk_reference_monitor (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic [1:0] gray,
    input  logic       locked,
    input  logic       armed,
    input  logic       late,
    output logic [1:0] steps,
    output logic       empty,
    output logic       missing
);

    // Gray count synchroniser
    // The first stage samples on the falling edge. In lock the reference edge
    // sits on the clk_div rising edge, so this keeps the sample clear of it and
    // the count in lock exactly one edge a cycle.
    logic [1:0] sampled;
    logic [1:0] previous;
    logic [1:0] gap;
    logic       suspect;

    always_ff @(negedge clk_div or negedge rst_n)
        if (!rst_n)
            sampled <= 2'b00;
        else
            sampled <= gray;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n)
            previous <= 2'b00;
        else
            previous <= sampled;

    // Edges this cycle
    function automatic logic [1:0] binary(input logic [1:0] code);
        return {code[1], code[1] ^ code[0]};
    endfunction

    assign steps = binary(sampled) - binary(previous);
    assign empty = (steps == 2'd0);

    // Empty cycles in a row
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n)
            gap <= 2'd0;
        else if (!empty)
            gap <= 2'd0;
        else if (gap != 2'd3)
            gap <= gap + 2'd1;

    // Missing edge
    // In lock every cycle carries exactly one edge. Elsewhere clk_div may run
    // up to 15 % faster than the reference, which leaves single empty cycles,
    // so two in a row are needed. With the PFD armed a single missing edge
    // leaves one empty cycle with a late PFD pulse and then a clean one,
    // while a reference edge drifting past the sampling point keeps the
    // pulse late, so that pattern marks a missing edge as well.
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n)
            suspect <= 1'b0;
        else
            suspect <= armed && empty && late;

    assign missing = empty && (locked || gap != 2'd0)
                  || suspect && !late;

endmodule
