module llaclk_logic (clk_div,
    rst_n,
    lock);
 input clk_div;
 input rst_n;
 output lock;

 wire _0001_;
 wire _0002_;

 sky130_fd_sc_hd__dfrtp_1 \control.sequencer.lock$_DFFE_PN0P_  (.D(_0001_),
    .Q(lock),
    .RESET_B(rst_n),
    .CLK(clk_div));
 sky130_fd_sc_hd__inv_2 _1201_ (.A(lock),
    .Y(_0002_));
 sky130_fd_sc_hd__conb_1 _1202_ (.LO(_0001_));
endmodule
