// =============================================================================
// chan_decoder.sv  channel select decoder, active-low
// =============================================================================
module chan_decoder (
    input  logic       en,
    input  logic [2:0] addr,
    output logic [7:0] sel_n
);

    always_comb begin
        sel_n = 8'hff;
        if (en)
            sel_n[addr] = 1'b0;
    end

endmodule
