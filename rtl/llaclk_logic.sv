// -----------------------------------------------------------------------------
// llaclk_logic.sv  Logic top, registers and controller
// -----------------------------------------------------------------------------

module llaclk_logic (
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
    input  logic        clk_div,
    input  logic        ref_in,
    input  logic        hold,
    input  logic        up,
    input  logic        dn,
    output logic [4:0]  band,
    output logic        preset,
    output logic        arm,
    output logic        lock,
    output logic        div_rst,
    output logic        out_en,
    output logic        en
);

    // Analog enable
    // The bias, core, dividers and buffers start with ENABLE, from its pclk
    // flop, so the controller's RESET state waits for clk_div to run.
    logic       enable;

    assign en = enable;
    logic       override;
    logic [4:0] code;
    logic       relock;
    logic [2:0] state;
    logic       cal_fail;
    logic       ref_lost;
    logic       clk_dead;
    logic [9:0] count;
    logic [3:0] searches;
    logic [9:0] compare_lower;
    logic [9:0] compare_upper;

    llaclk_regs registers (
        .rst_n         (rst_n),
        .pclk          (pclk),
        .psel          (psel),
        .penable       (penable),
        .pwrite        (pwrite),
        .paddr         (paddr),
        .pwdata        (pwdata),
        .prdata        (prdata),
        .pready        (pready),
        .pslverr       (pslverr),
        .enable        (enable),
        .out_en        (out_en),
        .clk_dead      (clk_dead),
        .clk_div       (clk_div),
        .state         (state),
        .lock          (lock),
        .cal_fail      (cal_fail),
        .ref_lost      (ref_lost),
        .band          (band),
        .searches      (searches),
        .count         (count),
        .compare_lower (compare_lower),
        .compare_upper (compare_upper),
        .override      (override),
        .code          (code),
        .relock        (relock)
    );

    llaclk_control control (
        .rst_n         (rst_n),
        .clk_div       (clk_div),
        .ref_in        (ref_in),
        .pclk          (pclk),
        .enable        (enable),
        .hold          (hold),
        .up            (up),
        .dn            (dn),
        .override      (override),
        .code          (code),
        .relock        (relock),
        .band          (band),
        .preset        (preset),
        .arm           (arm),
        .lock          (lock),
        .div_rst       (div_rst),
        .state         (state),
        .cal_fail      (cal_fail),
        .ref_lost      (ref_lost),
        .clk_dead      (clk_dead),
        .count         (count),
        .searches      (searches),
        .compare_lower (compare_lower),
        .compare_upper (compare_upper)
    );

endmodule
