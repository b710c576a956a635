// =============================================================================
// mux8_cosim.sv  mux8_ctrl with vector ports for ngspice d_cosim
// =============================================================================
`timescale 1ns / 1ps

// Bit order of the two vectors, least significant bit first:
//
//   din[0]      below         dout[2:0]    trim[2:0]
//   din[1]      cal_clk       dout[10:3]   sel_n[7:0]
//   din[2]      rst_n         dout[11]     cal_done
//   din[3]      en            dout[12]     cal_fail
//   din[6:4]    addr[2:0]
module mux8_cosim (
    input  logic [6:0]  din,
    output logic [12:0] dout
);

    mux8_ctrl ctrl (
        .cal_clk  (din[1]),
        .rst_n    (din[2]),
        .below    (din[0]),
        .en       (din[3]),
        .addr     (din[6:4]),
        .trim     (dout[2:0]),
        .sel_n    (dout[10:3]),
        .cal_done (dout[11]),
        .cal_fail (dout[12])
    );

endmodule
