// -----------------------------------------------------------------------------
// llaclk_sequencer.sv  Start-up, band search, lock and holdover control
// -----------------------------------------------------------------------------

module llaclk_sequencer #(
    parameter int SETTLE_CYCLES   = 128,
    parameter int STEP_CYCLES     = 10,
    parameter int WINDOW_EDGES    = 256,
    parameter int LOCK_WINDOW     = 1,
    parameter int REACH_COUNTS    = 3,
    parameter int ACQUIRE_WINDOWS = 8,
    parameter int PHASE_CYCLES    = 384,
    parameter int RETURN_EDGES    = 32,
    parameter int DRIFT_WINDOWS   = 4
) (
    input  logic       clk_div,
    input  logic       rst_n,
    input  logic       hold,
    input  logic       phase_late,
    input  logic       up_late,
    input  logic [1:0] steps,
    input  logic       empty,
    input  logic       missing,
    input  logic       irregular,
    input  logic       realigned,
    input  logic       override,
    input  logic [4:0] code,
    input  logic       relock,
    output logic [4:0] band,
    output logic       preset,
    output logic       arm,
    output logic       lock,
    output logic       realign,
    output logic [2:0] state,
    output logic       cal_fail,
    output logic       ref_lost,
    output logic [9:0] count,
    output logic [3:0] searches,
    output logic [9:0] compare_lower,
    output logic [9:0] compare_upper
);

    // -------------------------------------------------------------------------
    // Encodings
    // -------------------------------------------------------------------------

    localparam logic [2:0] RESET    = 3'd0;
    localparam logic [2:0] SETTLE   = 3'd1;
    localparam logic [2:0] SEARCH   = 3'd2;
    localparam logic [2:0] ACQUIRE  = 3'd3;
    localparam logic [2:0] LOCKED   = 3'd4;
    localparam logic [2:0] HOLDOVER = 3'd5;

    localparam logic [1:0] WINDOW_IDLE  = 2'd0;
    localparam logic [1:0] WINDOW_ARMED = 2'd1;
    localparam logic [1:0] WINDOW_RUN   = 2'd2;

    localparam logic [1:0] ATTEMPT_SEARCHED  = 2'd0;
    localparam logic [1:0] ATTEMPT_NEIGHBOUR = 2'd1;
    localparam logic [1:0] ATTEMPT_FAILED    = 2'd2;
    localparam logic [1:0] ATTEMPT_OVERRIDE  = 2'd3;

    localparam logic [4:0] BAND_START   = 5'd16;
    localparam logic [2:0] BIT_FINAL    = 3'd7;
    localparam logic [9:0] TARGET       = WINDOW_EDGES[9:0];

    // -------------------------------------------------------------------------
    // Registers
    // -------------------------------------------------------------------------

    logic [1:0] window;
    logic [9:0] cycles;
    logic [8:0] edges;
    logic [7:0] timer;
    logic       measuring;
    logic [2:0] trial_bit;
    logic       measure_upper;
    logic [9:0] lower_count;
    logic [9:0] upper_count;
    logic [3:0] windows;
    logic       last_good;
    logic [9:0] clean;
    logic [5:0] present;
    logic       realigning;
    logic       clean_hold;
    logic       slow;
    logic       drift_armed;
    logic [2:0] drift_left;
    logic [1:0] attempt;
    logic       retry;
    logic       resume;
    logic [4:0] searched_code;
    logic [4:0] neighbour_code;
    logic [8:0] lag;

    // -------------------------------------------------------------------------
    // Count window
    // -------------------------------------------------------------------------

    logic [9:0] edges_next;
    logic [9:0] cycles_next;
    logic       window_done;
    logic [9:0] result;
    logic [9:0] error;
    logic       result_good;
    logic       result_fast;
    logic       lock_ready;

    function automatic logic [9:0] distance(input logic [9:0] counted);
        return counted > TARGET ? counted - TARGET : TARGET - counted;
    endfunction

    // cycles counts the running window's cycles up to and including the
    // present one, so that the result leaves a flop with no adder after it.
    assign edges_next  = {1'b0, edges} + {8'd0, steps};
    assign cycles_next = (cycles == 10'h3ff) ? cycles : cycles + 10'd1;
    assign window_done = window == WINDOW_RUN && !missing && edges_next >= TARGET;
    assign result      = cycles;
    assign result_fast = result > TARGET;
    assign error       = distance(result);
    assign result_good = error <= LOCK_WINDOW[9:0];
    assign lock_ready  = result_good && last_good && clean >= PHASE_CYCLES[9:0];

    // -------------------------------------------------------------------------
    // Band search arithmetic
    // -------------------------------------------------------------------------

    // The search ends on the fast code of the bracketing pair, and the final
    // window measures the other code of the pair. A tie across the target
    // keeps the slow code, whose lock point lies on the steep half of its
    // tuning curve. Past either end of the bank the tie keeps the end code.
    logic [4:0] trial_mask;
    logic [4:0] kept_code;
    logic [4:0] lower_code;
    logic [9:0] lower_error;
    logic [9:0] upper_error;
    logic [9:0] lower_result;
    logic [9:0] upper_result;
    logic       keep_lower;
    logic [4:0] best_code;
    logic [9:0] best_count;

    assign trial_mask   = 5'd1 << trial_bit;
    assign kept_code    = result_fast ? band : band & ~trial_mask;

    assign lower_result = measure_upper ? lower_count : result;
    assign upper_result = measure_upper ? result : upper_count;
    assign lower_code   = measure_upper ? band - 5'd1 : band;
    assign lower_error  = distance(lower_result);
    assign upper_error  = distance(upper_result);
    assign keep_lower   = lower_error < upper_error
                       || (lower_error == upper_error && lower_result < TARGET);
    assign best_code    = keep_lower ? lower_code : lower_code + 5'd1;
    assign best_count   = keep_lower ? lower_result : upper_result;

    // -------------------------------------------------------------------------
    // ACQUIRE timeout arithmetic
    // -------------------------------------------------------------------------

    // Within the lock window the count cannot tell a loop pinned at the
    // pump's limit from one still pulling in, so the detector's sign over
    // the last window gives the direction. UP still high at the clk_div edge
    // means the reference leads and the VCO is slow.
    logic       vco_slow;
    logic [4:0] neighbour;
    logic       neighbour_exists;
    logic       best_tried;
    logic       last_tried;

    assign vco_slow         = result_good ? lag >= 9'(WINDOW_EDGES / 2) : !result_fast;
    assign neighbour        = vco_slow ? band - 5'd1 : band + 5'd1;
    assign neighbour_exists = vco_slow ? band != 5'd0 : band != 5'd31;
    assign best_tried       = retry && (best_code == searched_code || best_code == neighbour_code);
    assign last_tried       = retry && (band == searched_code || band == neighbour_code);

    // -------------------------------------------------------------------------
    // Sequencer
    // -------------------------------------------------------------------------

    always_ff @(posedge clk_div or negedge rst_n) begin
        if (!rst_n) begin
            state         <= RESET;
            band          <= BAND_START;
            preset        <= 1'b1;
            arm           <= 1'b0;
            lock          <= 1'b0;
            realign       <= 1'b0;
            cal_fail      <= 1'b0;
            ref_lost      <= 1'b0;
            count         <= 10'd0;
            window        <= WINDOW_IDLE;
            cycles        <= 10'd0;
            edges         <= 9'd0;
            timer         <= 8'd0;
            measuring     <= 1'b0;
            trial_bit     <= 3'd4;
            measure_upper <= 1'b0;
            lower_count   <= 10'd0;
            upper_count   <= 10'd0;
            windows       <= 4'd0;
            last_good     <= 1'b0;
            clean         <= 10'd0;
            present       <= 6'd0;
            realigning    <= 1'b0;
            clean_hold    <= 1'b0;
            slow          <= 1'b0;
            drift_armed   <= 1'b0;
            drift_left    <= 3'd0;
            attempt        <= ATTEMPT_SEARCHED;
            retry          <= 1'b0;
            resume         <= 1'b0;
            searched_code  <= BAND_START;
            neighbour_code <= BAND_START;
            lag            <= 9'd0;
            searches       <= 4'd0;
        end else begin

            // Reference presence
            if (missing) begin
                ref_lost <= 1'b1;
                present  <= 6'd0;
            end else if (present < RETURN_EDGES[5:0]) begin
                present  <= present + {4'd0, steps};
            end else begin
                ref_lost <= 1'b0;
            end

            // Phase condition, cycles since UP or DN was last seen late
            if (!arm || phase_late)
                clean <= 10'd0;
            else if (clean != 10'h3ff)
                clean <= clean + 10'd1;

            // Cycles of the running window with the VCO behind
            if (window != WINDOW_RUN || window_done)
                lag <= 9'd0;
            else if (up_late && lag != 9'h1ff)
                lag <= lag + 9'd1;

            // Count window
            // A window that loses a reference edge is dropped and a new one
            // starts once the reference is back. Windows run back to back, the
            // closing edge of one opening the next.
            case (window)
                WINDOW_ARMED:
                    if (!empty && !missing && !ref_lost) begin
                        window <= WINDOW_RUN;
                        cycles <= 10'd1;
                        edges  <= 9'd0;
                    end
                WINDOW_RUN:
                    if (missing) begin
                        window <= WINDOW_ARMED;
                    end else if (window_done) begin
                        cycles <= 10'd1;
                        edges  <= edges_next[8:0] - TARGET[8:0];
                        count  <= result;
                    end else begin
                        cycles <= cycles_next;
                        edges  <= edges_next[8:0];
                    end
                default: ;
            endcase

            // States
            case (state)

                RESET: begin
                    band        <= BAND_START;
                    preset      <= 1'b1;
                    arm         <= 1'b0;
                    lock        <= 1'b0;
                    realign     <= 1'b0;
                    cal_fail    <= 1'b0;
                    window      <= WINDOW_IDLE;
                    attempt     <= ATTEMPT_SEARCHED;
                    retry       <= 1'b0;
                    resume      <= 1'b0;
                    drift_armed <= 1'b0;
                    drift_left  <= 3'd0;
                    searches    <= 4'd0;
                    state       <= SETTLE;
                    timer       <= 8'(SETTLE_CYCLES - 1);
                end

                SETTLE: begin
                    if (timer != 8'd0) begin
                        timer <= timer - 8'd1;
                    end else if (resume) begin
                        resume    <= 1'b0;
                        state     <= ACQUIRE;
                        preset    <= 1'b0;
                        arm       <= 1'b1;
                        window    <= WINDOW_ARMED;
                        windows   <= 4'd0;
                        last_good <= 1'b0;
                    end else if (override) begin
                        state     <= ACQUIRE;
                        band      <= code;
                        attempt   <= ATTEMPT_OVERRIDE;
                        preset    <= 1'b0;
                        arm       <= 1'b1;
                        window    <= WINDOW_ARMED;
                        windows   <= 4'd0;
                        last_good <= 1'b0;
                    end else begin
                        state         <= SEARCH;
                        searches      <= searches + {3'd0, searches != 4'd15};
                        band          <= BAND_START;
                        trial_bit     <= 3'd4;
                        measure_upper <= 1'b0;
                        measuring     <= 1'b0;
                        timer         <= band == BAND_START ? 8'd0 : 8'(STEP_CYCLES - 1);
                    end
                end

                SEARCH: begin
                    if (!measuring) begin
                        if (timer != 8'd0) begin
                            timer <= timer - 8'd1;
                        end else begin
                            measuring <= 1'b1;
                            window    <= WINDOW_ARMED;
                        end
                    end else if (window_done) begin
                        window    <= WINDOW_IDLE;
                        measuring <= 1'b0;
                        timer     <= 8'(STEP_CYCLES - 1);

                        if (trial_bit == BIT_FINAL) begin
                            // A repeat search that returns a code already
                            // tried ends the calibration on that code.
                            band          <= best_code;
                            searched_code <= best_code;
                            if (best_count > TARGET + REACH_COUNTS[9:0]
                                    || best_count < TARGET - REACH_COUNTS[9:0]
                                    || best_tried) begin
                                cal_fail <= 1'b1;
                                attempt  <= ATTEMPT_FAILED;
                            end else begin
                                attempt  <= ATTEMPT_SEARCHED;
                            end
                            state    <= ACQUIRE;
                            preset   <= 1'b0;
                            arm      <= 1'b1;
                            window   <= WINDOW_ARMED;
                            windows  <= 4'd0;
                            last_good <= 1'b0;
                        end else if (trial_bit != 3'd0) begin
                            trial_bit <= trial_bit - 3'd1;
                            band      <= kept_code | (trial_mask >> 1);
                        end else if (result_fast && band == 5'd31) begin
                            // slowest code still fast, nothing to compare with
                            searched_code <= band;
                            if (error > REACH_COUNTS[9:0] || last_tried) begin
                                cal_fail <= 1'b1;
                                attempt  <= ATTEMPT_FAILED;
                            end else begin
                                attempt  <= ATTEMPT_SEARCHED;
                            end
                            state    <= ACQUIRE;
                            preset   <= 1'b0;
                            arm      <= 1'b1;
                            window   <= WINDOW_ARMED;
                            windows  <= 4'd0;
                            last_good <= 1'b0;
                        end else begin
                            trial_bit <= BIT_FINAL;
                            if (result_fast) begin
                                lower_count   <= result;
                                measure_upper <= 1'b1;
                                band          <= band + 5'd1;
                            end else begin
                                upper_count   <= result;
                                measure_upper <= 1'b0;
                                band          <= kept_code;
                            end
                        end
                    end
                end

                ACQUIRE: begin
                    if (hold || missing) begin
                        state      <= HOLDOVER;
                        arm        <= 1'b0;
                        window     <= WINDOW_IDLE;
                        realigning <= 1'b0;
                        present    <= 6'd0;
                        clean_hold <= hold && !empty && !irregular;
                        slow       <= up_late;
                    end else if (window_done) begin
                        windows   <= windows + 4'd1;
                        last_good <= result_good;
                        if (lock_ready) begin
                            state         <= LOCKED;
                            lock          <= 1'b1;
                            retry         <= 1'b0;
                            searched_code <= band;
                            if (attempt == ATTEMPT_NEIGHBOUR)
                                attempt <= ATTEMPT_SEARCHED;
                        end

                        // ACQUIRE timeout
                        // The first steps one band toward the error and
                        // acquires again with no search, after the preset
                        // has brought vtune back from the pump's limit. The
                        // second searches again, and a search that returns a
                        // tried code, or a step past either end of the bank,
                        // ends in cal_fail. After that the loop keeps trying
                        // on its band, as it always does on an overridden one.
                        if (windows == 4'(ACQUIRE_WINDOWS - 1) && !lock_ready) begin
                            windows     <= 4'd0;
                            last_good   <= 1'b0;
                            window      <= WINDOW_ARMED;
                            drift_armed <= 1'b0;
                            drift_left  <= 3'd0;
                            if (attempt == ATTEMPT_SEARCHED && neighbour_exists
                                    || attempt == ATTEMPT_NEIGHBOUR) begin
                                state  <= SETTLE;
                                timer  <= 8'(SETTLE_CYCLES - 1);
                                preset <= 1'b1;
                                arm    <= 1'b0;
                                window <= WINDOW_IDLE;
                            end
                            if (attempt == ATTEMPT_SEARCHED && neighbour_exists) begin
                                band           <= neighbour;
                                neighbour_code <= neighbour;
                                attempt        <= ATTEMPT_NEIGHBOUR;
                                resume         <= 1'b1;
                            end else if (attempt == ATTEMPT_NEIGHBOUR) begin
                                retry  <= 1'b1;
                            end else if (attempt != ATTEMPT_OVERRIDE) begin
                                cal_fail <= 1'b1;
                                attempt  <= ATTEMPT_FAILED;
                            end
                        end
                    end
                end

                LOCKED: begin
                    if (hold || missing) begin
                        state      <= HOLDOVER;
                        arm        <= 1'b0;
                        lock       <= 1'b0;
                        window     <= WINDOW_IDLE;
                        realigning <= 1'b0;
                        present    <= 6'd0;
                        clean_hold <= hold && !empty && !irregular;
                        slow       <= up_late;
                    end else if (window_done) begin
                        if (!result_good) begin
                            state     <= ACQUIRE;
                            lock      <= 1'b0;
                            windows   <= 4'd0;
                            last_good <= 1'b0;
                        end else if (drift_left != 3'd0) begin
                            drift_left <= drift_left - 3'd1;
                            if (drift_left == 3'd1)
                                drift_armed <= 1'b0;
                        end
                    end
                end

                HOLDOVER: begin
                    // A cycle without a reference edge, or a prescaled period
                    // outside its limits, marks the hold as a reference
                    // fault, never as drift.
                    if (empty || irregular)
                        clean_hold <= 1'b0;

                    if (!realigning) begin
                        if (present >= RETURN_EDGES[5:0] && !missing && !realigned) begin
                            if (clean_hold && drift_armed && attempt != ATTEMPT_OVERRIDE) begin
                                // Hold again soon after a relock with every
                                // edge present: the tank has drifted beyond
                                // the varactor, so step and search again.
                                drift_armed <= 1'b0;
                                drift_left  <= 3'd0;
                                retry       <= 1'b0;
                                band        <= slow ? (band != 5'd0 ? band - 5'd1 : band)
                                                    : (band != 5'd31 ? band + 5'd1 : band);
                                state       <= SETTLE;
                                timer       <= 8'(SETTLE_CYCLES - 1);
                                preset      <= 1'b1;
                            end else begin
                                if (clean_hold) begin
                                    drift_armed <= 1'b1;
                                    drift_left  <= 3'(DRIFT_WINDOWS);
                                end
                                realign    <= 1'b1;
                                realigning <= 1'b1;
                            end
                        end
                    end else if (missing) begin
                        realign    <= 1'b0;
                        realigning <= 1'b0;
                    end else if (realigned) begin
                        // The restarted divider has given its first clk_div
                        // edges, so the PFD starts from a clean edge pair.
                        realign    <= 1'b0;
                        realigning <= 1'b0;
                        state      <= ACQUIRE;
                        arm        <= 1'b1;
                        window     <= WINDOW_ARMED;
                        windows    <= 4'd0;
                        last_good  <= 1'b0;
                    end
                end

                default: state <= RESET;

            endcase

            // Relock request restarts the calibration from SETTLE
            if (relock && state != RESET) begin
                state       <= SETTLE;
                timer       <= 8'(SETTLE_CYCLES - 1);
                band        <= BAND_START;
                preset      <= 1'b1;
                arm         <= 1'b0;
                lock        <= 1'b0;
                realign     <= 1'b0;
                cal_fail    <= 1'b0;
                window      <= WINDOW_IDLE;
                attempt     <= ATTEMPT_SEARCHED;
                retry       <= 1'b0;
                resume      <= 1'b0;
                drift_armed <= 1'b0;
                drift_left  <= 3'd0;
            end
        end
    end

    // -------------------------------------------------------------------------
    // Final comparison counts
    // -------------------------------------------------------------------------

    always_ff @(posedge clk_div or negedge rst_n)
        if (!rst_n) begin
            compare_lower <= 10'd0;
            compare_upper <= 10'd0;
        end else if (state == SEARCH && measuring && window_done && trial_bit == BIT_FINAL) begin
            compare_lower <= lower_result;
            compare_upper <= upper_result;
        end

endmodule
