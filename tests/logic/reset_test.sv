// =============================================================================
// reset_test.sv  known outputs and reset values of mux8_ctrl
// =============================================================================
`timescale 1ns / 1ps

module reset_test;

    localparam time PERIOD = 500_000;

    logic       cal_clk = 1'b0;
    logic       rst_n;
    logic       below   = 1'b1;
    logic       en      = 1'b0;
    logic [2:0] addr    = 3'd5;
    logic [2:0] trim;
    logic [7:0] sel_n;
    logic       cal_done, cal_fail;

    int unknowns     = 0;
    int value_errors = 0;
    bit clock_on     = 1'b0;

    mux8_ctrl dut (
        .cal_clk  (cal_clk),
        .rst_n    (rst_n),
        .below    (below),
        .en       (en),
        .addr     (addr),
        .trim     (trim),
        .sel_n    (sel_n),
        .cal_done (cal_done),
        .cal_fail (cal_fail)
    );

    always #(PERIOD / 2) if (clock_on) cal_clk = ~cal_clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic count_unknowns(input string when);
        logic [12:0] outputs;
        int          bits;

        outputs = {cal_fail, cal_done, sel_n, trim};
        bits    = 0;
        for (int i = 0; i < $bits(outputs); i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                bits++;
        if (bits != 0)
            $display("unknown  %0d output bits %s: %b", bits, when, outputs);
        unknowns += bits;
    endtask

    task automatic check_reset_values(input string when);
        if (trim !== 3'd7 || cal_done !== 1'b0 || cal_fail !== 1'b0) begin
            value_errors++;
            $display("reset value  %s: trim %b cal_done %b cal_fail %b", when, trim, cal_done, cal_fail);
        end
    endtask

    // -------------------------------------------------------------------------
    // Sequence
    // -------------------------------------------------------------------------
    initial begin
        // Reset from power-up, before any clock edge
        rst_n = 1'b0;
        #10;
        count_unknowns("in reset, no clock edge");
        check_reset_values("in reset, no clock edge");

        // Clock and detector running in reset
        clock_on = 1'b1;
        repeat (3) begin
            @(posedge cal_clk);
            #(PERIOD / 4) below = ~below;
            count_unknowns("in reset, clock running");
            check_reset_values("in reset, clock running");
        end

        // Release between edges, detector toggling
        en = 1'b1;
        #(PERIOD / 8);
        rst_n = 1'b1;
        repeat (12) begin
            @(posedge cal_clk);
            #(PERIOD / 3) below = 1'b1;
            #(PERIOD / 10) below = 1'b0;
            count_unknowns("after release");
        end

        // Reset again mid-search
        #(PERIOD / 7);
        rst_n = 1'b0;
        #1;
        count_unknowns("reset mid-search");
        check_reset_values("reset mid-search");

        $display("reset_value_errors = %0d", value_errors);
        $display("reset_unknowns = %0d", unknowns);
        $finish(0);
    end

endmodule
