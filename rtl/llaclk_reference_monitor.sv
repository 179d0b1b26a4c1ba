// -----------------------------------------------------------------------------
// llaclk_reference_monitor.sv  Reference edge check in the clk_div domain
// -----------------------------------------------------------------------------

module llaclk_reference_monitor #(
    parameter int PERIOD_SHORT = 3,
    parameter int PERIOD_LONG  = 5,
    parameter int MARK_CYCLES  = 4,
    parameter int START_CYCLES = 7
) (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic [1:0] gray,
    input  logic       locked,
    input  logic       armed,
    input  logic       late,
    input  logic       pause,
    output logic [1:0] steps,
    output logic       empty,
    output logic       missing,
    output logic       irregular
);

    // Gray count synchroniser
    // The first stage samples on the falling edge. In lock the reference edge
    // sits on the clk_div rising edge, so this keeps the sample clear of it and
    // the count in lock exactly one edge a cycle.
    logic [1:0] sampled;
    logic [1:0] current;
    logic [1:0] previous;
    logic [1:0] gap;
    logic       suspect;

    always_ff @(negedge clk_div or negedge rst_n)
        if (!rst_n)
            sampled <= 2'b00;
        else
            sampled <= gray;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            current  <= 2'b00;
            previous <= 2'b00;
        end else begin
            current  <= sampled;
            previous <= current;
        end

    // Edges this cycle
    function automatic logic [1:0] binary(input logic [1:0] code);
        return {code[1], code[1] ^ code[0]};
    endfunction

    assign steps = binary(current) - binary(previous);
    assign empty = (steps == 2'd0);

    // Empty cycles in a row
    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n)
            gap <= 2'd0;
        else if (!empty)
            gap <= 2'd0;
        else if (gap != 2'd3)
            gap <= gap + 2'd1;

    // Start-up hold-off
    // After reset the prescaler counts from its third reference edge, which
    // reaches this side a few cycles after clk_div has left reset, so the
    // empty cycles before that are not read as a missing edge. A reference
    // absent from power-up is still flagged once the hold-off ends.
    logic [2:0] start;
    logic       started;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n)
            start <= 3'd0;
        else if (!started)
            start <= start + 3'd1;

    assign started = start == 3'(START_CYCLES);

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

    assign missing = started && (empty && (locked || gap != 2'd0)
                                 || suspect && !late);

    // Prescaled reference period
    // Every wrap of the count closes one period of four reference edges,
    // which lasts exactly four cycles in lock. An extra edge closes one in
    // three and a missing edge in five. The divider's realignment pause puts
    // two edges between two samples as well, so the period that holds it is
    // dropped, and counting starts again at the first wrap after the pause.
    logic       wrap;
    logic       paused;
    logic       timed;
    logic [2:0] span;
    logic [3:0] length;
    logic [2:0] mark;

    assign wrap   = binary(current) < binary(previous);
    assign length = {1'b0, span} + 4'd1;

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            paused <= 1'b0;
            timed  <= 1'b0;
            span   <= 3'd0;
            mark   <= 3'd0;
        end else begin
            paused <= pause;

            if (pause || paused) begin
                timed <= 1'b0;
                span  <= 3'd0;
            end else if (wrap) begin
                timed <= 1'b1;
                span  <= 3'd0;
            end else if (span != 3'd7) begin
                span  <= span + 3'd1;
            end

            // Out-of-limit mark, held long enough for the hold it causes
            if (!pause && !paused && wrap && timed
                    && (length <= 4'(PERIOD_SHORT) || length >= 4'(PERIOD_LONG)))
                mark <= 3'(MARK_CYCLES);
            else if (mark != 3'd0)
                mark <= mark - 3'd1;
        end

    assign irregular = mark != 3'd0;

endmodule
