// =============================================================================
// mux8_ctrl.sv  calibration and channel control of mux8
// =============================================================================
module mux8_ctrl (
    input  logic       cal_clk,
    input  logic       rst_n,
    input  logic       below,
    input  logic       en,
    input  logic [2:0] addr,
    output logic [2:0] trim,
    output logic [7:0] sel_n,
    output logic       cal_done,
    output logic       cal_fail
);

    cal_sar search (
        .cal_clk  (cal_clk),
        .rst_n    (rst_n),
        .below    (below),
        .trim     (trim),
        .cal_done (cal_done),
        .cal_fail (cal_fail)
    );

    chan_decoder decoder (
        .en    (en),
        .addr  (addr),
        .sel_n (sel_n)
    );

endmodule
