// =============================================================================
// tb_mux8_ctrl.sv  self-checking testbench of the calibration logic
// =============================================================================
`timescale 1ns / 1ps

module tb_mux8_ctrl;

    localparam time PERIOD = 500_000;           // cal_clk at 2 kHz
    localparam time STEP   = 1_000;             // loop stand-in time step
    localparam int  BUDGET = 18;                // edges to cal_done, longest path
    localparam int  FAIL_EDGE = 9;              // edge of cal_fail without a reference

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
    int worst_done_edge = 0;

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
    // Cut-off loop stand-in
    // -------------------------------------------------------------------------
    // VNEG on the reservoir, a load current into it, and a pump that moves one
    // step per ring cycle while below is low. The ring runs at f0 (1 + trim),
    // and each step shrinks as VNEG nears the pump's limit. The detector has
    // hysteresis and a delay.
    real vneg       = 0.0;
    real reservoir  = 7e-12;                    // F
    real load       = 1e-9;                     // A
    real step_zero  = 0.02;                     // V per cycle at VNEG = 0
    real limit      = 3.0;                      // V, the pump's open-circuit depth
    real f0         = 4e3;                      // Hz at code 0
    real trip       = 0.5;                      // V, vref
    real hysteresis = 0.015;                    // V
    real delay      = 20e-6;                    // s
    bit  stuck      = 1'b0;                     // detector output stuck asserted
    real phase      = 0.0;
    real pending    = 0.0;                      // s until the detector acts
    bit  state      = 1'b0;

    always begin
        real dt;
        bit  target;

        #(STEP);
        dt = STEP * 1e-9;

        vneg = vneg + load * dt / reservoir;
        if (vneg > 0.0)
            vneg = 0.0;
        if (!below) begin
            phase = phase + f0 * (1.0 + trim) * dt;
            while (phase >= 1.0) begin
                phase = phase - 1.0;
                vneg  = vneg - step_zero * (1.0 + vneg / limit);
            end
        end

        if (state)
            target = (vneg < -(trip - hysteresis / 2.0));
        else
            target = (vneg < -(trip + hysteresis / 2.0));
        if (target != state) begin
            pending = pending + dt;
            if (pending >= delay) begin
                state   = target;
                pending = 0.0;
            end
        end else begin
            pending = 0.0;
        end
        below = stuck || (state && trip > 0.0);
    end

    // Pump current at the trip level, per unit of 1 + trim
    function automatic real per_code();
        return step_zero * (1.0 - trip / limit) * reservoir * f0;
    endfunction

    // Load for a lowest holding code, midway between two codes
    function automatic real load_for(input int hold_code);
        return per_code() * (hold_code + 0.5);
    endfunction

    // Lowest code whose pump outruns the load by a factor. The search must
    // hold no weaker code than code_for(1), and a code with enough margin to
    // pump down from the release trip within a quarter period passes its
    // trial.
    function automatic int code_for(input real factor);
        for (int code = 0; code < 8; code++)
            if (per_code() * (code + 1) > factor * load)
                return code;
        return 7;
    endfunction

    // -------------------------------------------------------------------------
    // One search
    // -------------------------------------------------------------------------
    task automatic run_case(input string name, input time release_at, input int lowest_code,
                            input int highest_code, input bit expected_fail, input bit fail_allowed = 1'b0);
        time first_edge, done_time;
        int  done_edge, held_code;
        bit  done_seen, fail_moved;
        string label;

        rst_n = 1'b0;
        #(release_at);
        rst_n = 1'b1;
        @(posedge cal_clk);
        first_edge = $time;

        done_seen = 1'b0;
        for (int k = 0; k < BUDGET + 6 && !done_seen; k++) begin
            @(posedge cal_clk or posedge cal_done);
            if (cal_done) begin
                done_seen = 1'b1;
                done_time = $time;
            end
        end

        label = name;
        check(done_seen, {label, ": cal_done rises"});
        if (!done_seen)
            return;

        // A loop too slow to show a limit cycle in every period may end in
        // cal_fail, but it must never hold a weaker code with cal_fail low.
        if (fail_allowed && cal_fail) begin
            check(trim == 3'd7, {label, ": code 7 held with cal_fail"});
            $display("case  %-44s cal_fail, code %0d", label, trim);
            repeat (6) @(posedge cal_clk);
            return;
        end
        done_edge = int'((done_time - first_edge) / PERIOD);
        check(done_time - first_edge == done_edge * PERIOD,
              {label, ": cal_done follows a rising edge of cal_clk"});
        if (expected_fail)
            check(done_edge == FAIL_EDGE,
                  $sformatf("%s: cal_fail at edge %0d, expected %0d", label, done_edge, FAIL_EDGE));
        else begin
            check(done_edge <= BUDGET,
                  $sformatf("%s: cal_done at edge %0d, budget %0d", label, done_edge, BUDGET));
            if (done_edge > worst_done_edge)
                worst_done_edge = done_edge;
        end
        check(trim >= lowest_code && trim <= highest_code,
              $sformatf("%s: held code %0d, expected %0d to %0d", label, trim, lowest_code, highest_code));
        held_code = trim;
        check(cal_fail == expected_fail,
              $sformatf("%s: cal_fail %0b, expected %0b", label, cal_fail, expected_fail));

        // Held state, cal_fail final
        fail_moved = 1'b0;
        repeat (6) begin
            @(posedge cal_clk);
            #1;
            if (cal_fail != expected_fail || trim != held_code || !cal_done)
                fail_moved = 1'b1;
        end
        check(!fail_moved, {label, ": outputs held after cal_done"});
        $display("case  %-44s held %0d (%0d to %0d)  cal_done at edge %0d  cal_fail %0b",
                 label, trim, lowest_code, highest_code, done_edge, cal_fail);
    endtask

    // Loop set-up of a case, starting from VNEG = 0
    task automatic setup(input real cap, input real step, input real base, input real det_delay,
                         input real hyst, input real ref_level);
        reservoir  = cap;
        step_zero  = step;
        f0         = base;
        delay      = det_delay;
        hysteresis = hyst;
        trip       = ref_level;
        stuck      = 1'b0;
        vneg       = 0.0;
        phase      = 0.0;
        pending    = 0.0;
        state      = 1'b0;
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
        rst_n = 1'b0;
        #1000;
        check_decoder("in reset");

        // Every lowest holding code, typical loop: 2.3 nA a code step. Where
        // even code 7 falls short of twice the load, its pump-down can take
        // longer than half a period, and cal_fail is allowed.
        for (int h = 0; h < 8; h++) begin
            setup(7e-12, 0.02, 20e3, 20e-6, 0.015, 0.5);
            load = load_for(h);
            run_case($sformatf("typical loop, load %0.2f nA", load * 1e9), 300_000,
                     code_for(1.0), code_for(2.0), 1'b0, per_code() * 8.0 < 2.0 * load);
        end

        // A code whose pump outruns the load by 30 mV of the reservoir in
        // 0.8 ms, so that its limit cycles last about 1 ms, must not be held
        for (int h = 0; h < 6; h += 2) begin
            setup(7e-12, 0.02, 20e3, 20e-6, 0.015, 0.5);
            load = per_code() * (h + 1) - reservoir * 0.03 / 0.8e-3;
            run_case($sformatf("code %0d only just holding, load %0.2f nA", h, load * 1e9), 300_000,
                     h + 1, code_for(2.0), 1'b0);
        end

        // Reservoir carry: a slow detector on a large reservoir with a small
        // load, about 65 mV of ripple and 1.1 ms from its bottom to the
        // release of below. Its limit cycle can outlast a period, so the case
        // passes with a held code no weaker than the lowest holding one, or
        // with cal_fail.
        for (int k = 0; k < 7; k++) begin
            setup(10e-12, 0.03, 1.6e3, 60e-6, 0.03, 0.5);
            load = 0.42e-9 + k * 0.06e-9;
            run_case($sformatf("reservoir carry, load %0.2f nA", load * 1e9), 300_000,
                     code_for(1.0), 7, 1'b0, 1'b1);
        end

        // Late reset, the loop regulating at trim 7 for 2 ms
        for (int h = 0; h < 8; h += 3) begin
            setup(7e-12, 0.02, 20e3, 20e-6, 0.015, 0.5);
            load = load_for(h);
            run_case($sformatf("reset released at 2 ms, load %0.2f nA", load * 1e9), 2_000_000,
                     code_for(1.0), code_for(2.0), 1'b0);
        end

        // Reset pulsed during operation, the loop regulating at the held code
        setup(7e-12, 0.02, 20e3, 20e-6, 0.015, 0.5);
        load = load_for(2);
        run_case("before a repeated reset", 300_000, code_for(1.0), code_for(2.0), 1'b0);
        repeat (3) @(posedge cal_clk);
        #(PERIOD / 3);
        run_case("reset pulsed during operation", 20_000, code_for(1.0), code_for(2.0), 1'b0);

        // Reference missing or out of range
        setup(7e-12, 0.02, 20e3, 20e-6, 0.015, 0.0);
        f0   = 0.0;
        load = 1e-9;
        run_case("vref at 0 V", 300_000, 7, 7, 1'b1);
        setup(7e-12, 0.02, 20e3, 20e-6, 0.015, 3.5);
        load = 1e-9;
        run_case("vref beyond the pump's reach", 300_000, 7, 7, 1'b1);
        setup(7e-12, 0.02, 20e3, 20e-6, 0.015, 0.5);
        stuck = 1'b1;
        run_case("below stuck asserted", 300_000, 7, 7, 1'b1);

        check_decoder("after calibration");
        rst_n = 1'b0;
        #1000;
        check_decoder("in reset after calibration");

        $display("worst_done_periods = %0d", worst_done_edge);
        $display("failures = %0d", failed);
        $display("%0d passed, %0d failed", passed, failed);
        $finish(0);
    end


endmodule
