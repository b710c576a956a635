// =============================================================================
// tb_mux8_ctrl.sv  self-checking testbench of the calibration logic
// =============================================================================
`timescale 1ns / 1ps

module tb_mux8_ctrl;

    localparam time PERIOD = 500_000;           // cal_clk at 2 kHz
    localparam int  BUDGET = 17;                // periods to cal_done, longest path

    // Stand-in modes of the cut-off loop
    localparam int NORMAL  = 0;                 // below pulses while trim >= hold
    localparam int CARRY   = 1;                 // as NORMAL, one period longer after a holding code
    localparam int MISSING = 2;                 // no reference, below never asserted
    localparam int STUCK   = 3;                 // below always asserted
    localparam int FADE    = 4;                 // only code 7 holds, and only until fade_time

    logic       cal_clk = 1'b0;
    logic       rst_n;
    logic       below   = 1'b0;
    logic       en      = 1'b0;
    logic [2:0] addr    = 3'd0;
    logic [2:0] trim;
    logic [7:0] sel_n;
    logic       cal_done, cal_fail;

    int passed = 0;
    int failed = 0;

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

    always #(PERIOD / 2) cal_clk = ~cal_clk;

    // -------------------------------------------------------------------------
    // Checks
    // -------------------------------------------------------------------------
    task automatic check(input bit ok, input string what);
        if (ok) begin
            passed++;
        end else begin
            failed++;
            $display("FAIL  %s", what);
        end
    endtask

    // -------------------------------------------------------------------------
    // Loop stand-in
    // -------------------------------------------------------------------------
    int      mode       = NORMAL;
    int      hold       = 0;
    time     pumped     = 0;                    // below stays low before this
    time     fade_time  = 0;
    bit      held_last  = 1'b0;
    int      seed       = 32'h1d2c_3b4a;

    function automatic int next_random(input int span);
        seed = seed * 1103515245 + 12345;
        return ((seed >>> 8) & 32'h00ff_ffff) % span;
    endfunction

    always begin
        time offset, width;
        bit  holds, assert_below;

        @(posedge cal_clk);
        offset = PERIOD / 5 + next_random(PERIOD / 2);
        width  = 5_000 + next_random(45_000);
        #(offset);

        holds = (int'(trim) >= hold);
        case (mode)
            NORMAL:  assert_below = holds;
            CARRY:   assert_below = holds || held_last;
            FADE:    assert_below = (trim == 3'd7) && ($time < fade_time);
            default: assert_below = 1'b0;
        endcase
        held_last = holds;

        if (mode != STUCK && assert_below && $time >= pumped) begin
            below = 1'b1;
            #(width);
            below = 1'b0;
        end
    end

    // -------------------------------------------------------------------------
    // Expected search
    // -------------------------------------------------------------------------
    // Edge counts follow the periods of a trial: four when it passes, one plus
    // the failing check otherwise, and one more after a failing trial.
    task automatic expect_search(input int case_mode, input int hold_code, input int start_edge,
                                 output int done_edge, output int code);
        int  decided     = 0;
        bit  after_fail  = 1'b0;
        bit  after_pass  = 1'b1;
        int  trial, failing_check;

        done_edge = start_edge;
        for (int b = 2; b >= 0; b--) begin
            trial = decided | ((1 << b) - 1);
            if (trial >= hold_code) begin
                done_edge  += after_fail ? 5 : 4;
                after_fail  = 1'b0;
                after_pass  = 1'b1;
            end else begin
                failing_check = (case_mode == CARRY && after_pass) ? 2 : 1;
                done_edge  += (after_fail ? 2 : 1) + failing_check;
                decided    |= 1 << b;
                after_fail  = 1'b1;
                after_pass  = 1'b0;
            end
        end
        code = decided;
        if (code == 7)
            done_edge += 5;
    endtask

    // -------------------------------------------------------------------------
    // One search
    // -------------------------------------------------------------------------
    task automatic run_case(input string name, input int case_mode, input int hold_code,
                            input int pumped_periods_x10, input int expected_edge,
                            input int expected_code, input bit expected_fail);
        time first_edge, done_time;
        int  done_edge, wait_periods;
        bit  done_seen;
        string label;

        // Reset lands mid-period, and mid-search of the case before
        @(posedge cal_clk);
        #(PERIOD / 3);
        rst_n = 1'b0;
        #1;
        check(trim == 3'd7 && cal_done == 1'b0 && cal_fail == 1'b0,
              $sformatf("%s: asynchronous reset values", name));

        mode      = case_mode;
        hold      = hold_code;
        held_last = 1'b0;
        repeat (2) @(posedge cal_clk);
        below = (case_mode == STUCK);
        #(PERIOD * 7 / 10);
        rst_n = 1'b1;
        @(posedge cal_clk);
        first_edge = $time;
        pumped     = first_edge + PERIOD * pumped_periods_x10 / 10;
        fade_time  = first_edge + PERIOD * 131 / 10;

        // Search
        done_seen = 1'b0;
        for (int k = 0; k < BUDGET + 6 && !done_seen; k++) begin
            @(posedge cal_clk or posedge cal_done);
            if (cal_done) begin
                done_seen = 1'b1;
                done_time = $time;
            end
        end

        label = $sformatf("%s (mode %0d, hold %0d)", name, case_mode, hold_code);
        check(done_seen, {label, ": cal_done rises"});
        if (done_seen) begin
            done_edge = int'((done_time - first_edge) / PERIOD);
            check(done_time - first_edge == done_edge * PERIOD,
                  {label, ": cal_done follows a rising edge of cal_clk"});
            check(done_edge == expected_edge,
                  $sformatf("%s: cal_done at edge %0d, expected %0d", label, done_edge, expected_edge));
            if (!expected_fail)
                check(done_edge <= BUDGET,
                      $sformatf("%s: cal_done at edge %0d, budget %0d", label, done_edge, BUDGET));
            check(trim == expected_code,
                  $sformatf("%s: held code %0d, expected %0d", label, trim, expected_code));
            check(cal_fail == expected_fail,
                  $sformatf("%s: cal_fail %0b, expected %0b", label, cal_fail, expected_fail));
        end

        // Held state
        repeat (4) @(posedge cal_clk);
        #1;
        check(cal_done == 1'b1 && trim == expected_code && cal_fail == expected_fail,
              {label, ": outputs held after cal_done"});
        $display("case  %-28s held %0d  cal_done at edge %0d  cal_fail %0b",
                 label, trim, done_edge, cal_fail);
    endtask

    // -------------------------------------------------------------------------
    // Decoder
    // -------------------------------------------------------------------------
    task automatic check_decoder(input string when);
        logic [7:0] expected;

        for (int enable = 0; enable < 2; enable++)
            for (int channel = 0; channel < 8; channel++) begin
                en   = enable[0];
                addr = channel[2:0];
                #10;
                expected = enable ? ~(8'h01 << channel) : 8'hff;
                check(sel_n === expected,
                      $sformatf("decoder %s: en %0d addr %0d gives %b", when, enable, channel, sel_n));
            end
        en   = 1'b1;
        addr = 3'd0;
    endtask

    // -------------------------------------------------------------------------
    // Cases
    // -------------------------------------------------------------------------
    initial begin
        int expected_edge, code;

        rst_n = 1'b0;
        #1000;
        check_decoder("in reset");

        for (int h = 0; h < 8; h++) begin
            expect_search(NORMAL, h, 3, expected_edge, code);
            run_case("lowest holding code", NORMAL, h, 9, expected_edge, code, 1'b0);
        end

        for (int h = 0; h < 8; h++) begin
            expect_search(CARRY, h, 3, expected_edge, code);
            run_case("slow rail", CARRY, h, 9, expected_edge, code, 1'b0);
        end

        expect_search(NORMAL, 7, 4, expected_edge, code);
        run_case("late pump-down", NORMAL, 7, 19, expected_edge, code, 1'b0);
        expect_search(NORMAL, 0, 4, expected_edge, code);
        run_case("late pump-down", NORMAL, 0, 19, expected_edge, code, 1'b0);

        run_case("vref missing", MISSING, 0, 0, 9, 7, 1'b1);
        run_case("always below", STUCK, 0, 0, 9, 7, 1'b1);
        run_case("code 7 lost", FADE, 7, 9, 15, 7, 1'b1);

        check_decoder("after calibration");
        rst_n = 1'b0;
        #1000;
        check_decoder("in reset after calibration");

        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end

endmodule
