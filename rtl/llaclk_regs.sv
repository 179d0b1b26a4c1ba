// -----------------------------------------------------------------------------
// llaclk_regs.sv  APB registers and their clock crossings
// -----------------------------------------------------------------------------

module llaclk_regs (
    input  logic        rst_n,
    input  logic        pclk,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,
    output logic        enable,
    output logic        out_en,
    input  logic        clk_dead,
    input  logic        clk_div,
    input  logic [2:0]  state,
    input  logic        lock,
    input  logic        cal_fail,
    input  logic        ref_lost,
    input  logic [4:0]  band,
    input  logic [3:0]  searches,
    input  logic [9:0]  count,
    input  logic [9:0]  compare_lower,
    input  logic [9:0]  compare_upper,
    output logic        override,
    output logic [4:0]  code,
    output logic        relock
);

    // -------------------------------------------------------------------------
    // Register map
    // -------------------------------------------------------------------------

    localparam logic [31:0] ID_VALUE   = 32'h11AC_0100;
    localparam logic [4:0]  BAND_START = 5'd16;

    localparam logic [2:0] ID      = 3'd0;
    localparam logic [2:0] CTRL    = 3'd1;
    localparam logic [2:0] CMD     = 3'd2;
    localparam logic [2:0] STATUS  = 3'd3;
    localparam logic [2:0] EVENTS  = 3'd4;
    localparam logic [2:0] COUNT   = 3'd5;
    localparam logic [2:0] COMPARE = 3'd6;

    localparam int LOCKED   = 0;
    localparam int UNLOCKED = 1;
    localparam int HOLDOVER = 2;
    localparam int REF_LOST = 3;
    localparam int CAL_FAIL = 4;
    localparam int CLK_DEAD = 5;
    localparam int SEARCH   = 6;

    localparam logic [2:0] STATE_SEARCH   = 3'd2;
    localparam logic [2:0] STATE_HOLDOVER = 3'd5;

    // -------------------------------------------------------------------------
    // Resets
    // -------------------------------------------------------------------------

    // The clk_div side is held in reset while ENABLE is low, as the
    // controller is, because en stops clk_div.
    logic reset_n;
    logic reset_div_n;

    llaclk_reset_sync pclk_reset_synchroniser (
        .clk (pclk), .rst_n (rst_n), .rst_sync_n (reset_n));
    llaclk_reset_sync div_reset_synchroniser (
        .clk (clk_div), .rst_n (rst_n & enable), .rst_sync_n (reset_div_n));

    // -------------------------------------------------------------------------
    // APB decode
    // -------------------------------------------------------------------------

    logic [2:0] index;
    logic       mapped;
    logic       write;

    assign index   = paddr[4:2];
    assign mapped  = !paddr[5] && index != 3'd7;
    assign write   = psel && penable && pwrite && mapped;
    assign pready  = 1'b1;
    assign pslverr = psel && penable && !mapped;

    // -------------------------------------------------------------------------
    // CTRL and CMD
    // -------------------------------------------------------------------------

    // The controller sees the applied copy of OVERRIDE and CODE. It follows
    // CTRL while ENABLE is low and is loaded again on RELOCK, so a CTRL write
    // while enabled changes nothing until the next RELOCK.
    logic       override_set;
    logic [4:0] code_set;
    logic       applied_override;
    logic [4:0] applied_code;
    logic       relock_write;
    logic       relock_request;

    assign relock_write = write && index == CMD && pwdata[0] && enable;

    always_ff @(posedge pclk or negedge reset_n)
        if (!reset_n) begin
            enable           <= 1'b0;
            out_en           <= 1'b0;
            override_set     <= 1'b0;
            code_set         <= BAND_START;
            applied_override <= 1'b0;
            applied_code     <= BAND_START;
            relock_request   <= 1'b0;
        end else begin
            if (write && index == CTRL) begin
                enable       <= pwdata[0];
                out_en       <= pwdata[1];
                override_set <= pwdata[2];
                code_set     <= pwdata[12:8];
                if (!enable) begin
                    applied_override <= pwdata[2];
                    applied_code     <= pwdata[12:8];
                end
            end

            if (relock_write) begin
                applied_override <= override_set;
                applied_code     <= code_set;
            end

            relock_request <= enable && (relock_request ^ relock_write);
        end

    // -------------------------------------------------------------------------
    // Override and relock into clk_div
    // -------------------------------------------------------------------------

    // Each bit of the applied code passes its own two flops. The code changes
    // only while ENABLE is low or with a relock toggle, and the controller
    // reads it at the end of SETTLE, 128 cycles after ENABLE or the toggle
    // arrives, so every bit has settled by then.
    logic relock_sync;
    logic relock_last;

    llaclk_sync override_synchroniser (
        .clk (clk_div), .rst_n (reset_div_n), .d (applied_override), .q (override));

    for (genvar bit_index = 0; bit_index < 5; bit_index++) begin : code_synchroniser
        llaclk_sync synchroniser (
            .clk (clk_div), .rst_n (reset_div_n), .d (applied_code[bit_index]),
            .q (code[bit_index]));
    end

    // RELOCK crosses as a toggle, so a request made while clk_div is held
    // still takes effect when the clock runs again. Both ends of the toggle
    // start from 0 while ENABLE is low.
    llaclk_sync relock_synchroniser (
        .clk (clk_div), .rst_n (reset_div_n), .d (relock_request), .q (relock_sync));

    always_ff @(posedge clk_div or negedge reset_div_n)
        if (!reset_div_n)
            relock_last <= 1'b0;
        else
            relock_last <= relock_sync;

    assign relock = relock_sync != relock_last;

    // -------------------------------------------------------------------------
    // Events on clk_div
    // -------------------------------------------------------------------------

    logic       lock_last;
    logic       holdover_last;
    logic       ref_lost_last;
    logic       cal_fail_last;
    logic       search_last;
    logic [6:0] detected;
    logic [6:0] pending;

    always_comb begin
        detected           = 7'd0;
        detected[LOCKED]   = lock && !lock_last;
        detected[UNLOCKED] = !lock && lock_last;
        detected[HOLDOVER] = state == STATE_HOLDOVER && !holdover_last;
        detected[REF_LOST] = ref_lost && !ref_lost_last;
        detected[CAL_FAIL] = cal_fail && !cal_fail_last;
        detected[SEARCH]   = state == STATE_SEARCH && !search_last;
    end

    // -------------------------------------------------------------------------
    // Status snapshot on clk_div
    // -------------------------------------------------------------------------

    // A new request toggle takes one snapshot of every field and of the
    // events gathered since the last one, and the acknowledge toggle returns
    // with the snapshot already held. It stays held until the next request.
    logic       transfer_request;
    logic       request_sync;
    logic       acknowledge;
    logic       capture;
    logic [2:0] held_state;
    logic       held_lock;
    logic       held_cal_fail;
    logic       held_ref_lost;
    logic [4:0] held_band;
    logic [3:0] held_searches;
    logic [9:0] held_count;
    logic [9:0] held_lower;
    logic [9:0] held_upper;
    logic [6:0] held_events;

    llaclk_sync request_synchroniser (
        .clk (clk_div), .rst_n (reset_div_n), .d (transfer_request), .q (request_sync));

    assign capture = request_sync != acknowledge;

    always_ff @(posedge clk_div or negedge reset_div_n)
        if (!reset_div_n) begin
            lock_last     <= 1'b0;
            holdover_last <= 1'b0;
            ref_lost_last <= 1'b0;
            cal_fail_last <= 1'b0;
            search_last   <= 1'b0;
            pending       <= 7'd0;
            acknowledge   <= 1'b0;
            held_state    <= 3'd0;
            held_lock     <= 1'b0;
            held_cal_fail <= 1'b0;
            held_ref_lost <= 1'b0;
            held_band     <= BAND_START;
            held_searches <= 4'd0;
            held_count    <= 10'd0;
            held_lower    <= 10'd0;
            held_upper    <= 10'd0;
            held_events   <= 7'd0;
        end else begin
            lock_last     <= lock;
            holdover_last <= state == STATE_HOLDOVER;
            ref_lost_last <= ref_lost;
            cal_fail_last <= cal_fail;
            search_last   <= state == STATE_SEARCH;
            acknowledge   <= request_sync;

            if (capture) begin
                held_state    <= state;
                held_lock     <= lock;
                held_cal_fail <= cal_fail;
                held_ref_lost <= ref_lost;
                held_band     <= band;
                held_searches <= searches;
                held_count    <= count;
                held_lower    <= compare_lower;
                held_upper    <= compare_upper;
                held_events   <= pending | detected;
                pending       <= 7'd0;
            end else begin
                pending       <= pending | detected;
            end
        end

    // -------------------------------------------------------------------------
    // Status transfer into pclk
    // -------------------------------------------------------------------------

    // The held snapshot is copied once its acknowledge has passed two pclk
    // flops, and the next request leaves on the same edge. A transfer takes
    // about three pclk and three clk_div cycles. While ENABLE is low the held
    // snapshot stays at its reset values, so it is copied on every cycle and
    // no word from before ENABLE fell is shown after it. Clearing ENABLE
    // drops LOCK with no transfer, so the fall is reported on this side.
    logic       acknowledge_sync;
    logic       transfer_done;
    logic       clk_dead_last;
    logic [2:0] status_state;
    logic       status_lock;
    logic       status_cal_fail;
    logic       status_ref_lost;
    logic [4:0] status_band;
    logic [3:0] status_searches;
    logic [9:0] status_count;
    logic [9:0] status_lower;
    logic [9:0] status_upper;
    logic [6:0] events;
    logic [6:0] arrived;
    logic [6:0] cleared;

    llaclk_sync acknowledge_synchroniser (
        .clk (pclk), .rst_n (reset_n), .d (acknowledge), .q (acknowledge_sync));

    assign transfer_done = acknowledge_sync == transfer_request;

    always_comb begin
        arrived           = (transfer_done ? held_events : 7'd0)
                          | (!enable && status_lock ? 7'd1 << UNLOCKED : 7'd0);
        arrived[CLK_DEAD] = clk_dead && !clk_dead_last;
    end

    assign cleared = write && index == EVENTS ? pwdata[6:0] : 7'd0;

    always_ff @(posedge pclk or negedge reset_n)
        if (!reset_n) begin
            transfer_request <= 1'b0;
            clk_dead_last    <= 1'b0;
            events           <= 7'd0;
            status_state     <= 3'd0;
            status_lock      <= 1'b0;
            status_cal_fail  <= 1'b0;
            status_ref_lost  <= 1'b0;
            status_band      <= BAND_START;
            status_searches  <= 4'd0;
            status_count     <= 10'd0;
            status_lower     <= 10'd0;
            status_upper     <= 10'd0;
        end else begin
            clk_dead_last <= clk_dead;
            events        <= events & ~cleared | arrived;

            if (transfer_done)
                transfer_request <= !transfer_request;

            if (transfer_done || !enable) begin
                status_state     <= held_state;
                status_lock      <= held_lock;
                status_cal_fail  <= held_cal_fail;
                status_ref_lost  <= held_ref_lost;
                status_band      <= held_band;
                status_searches  <= held_searches;
                status_count     <= held_count;
                status_lower     <= held_lower;
                status_upper     <= held_upper;
            end
        end

    // -------------------------------------------------------------------------
    // Read data
    // -------------------------------------------------------------------------

    logic [31:0] read_data;

    always_comb
        case (index)
            ID:      read_data = ID_VALUE;
            CTRL:    read_data = {19'd0, code_set, 5'd0, override_set, out_en, enable};
            STATUS:  read_data = {12'd0, status_searches, 3'd0, status_band, 1'b0, clk_dead,
                                  status_ref_lost, status_cal_fail, status_lock, status_state};
            EVENTS:  read_data = {25'd0, events};
            COUNT:   read_data = {22'd0, status_count};
            COMPARE: read_data = {6'd0, status_upper, 6'd0, status_lower};
            default: read_data = 32'd0;
        endcase

    assign prdata = psel && !pwrite && mapped ? read_data : 32'd0;

endmodule
