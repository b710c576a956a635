// =============================================================================
// cal_sar.sv  start-up search of the ring oscillator trim
// =============================================================================
module cal_sar (
    input  logic       cal_clk,
    input  logic       rst_n,
    input  logic       below,
    output logic [2:0] trim,
    output logic       cal_done,
    output logic       cal_fail
);

    // -------------------------------------------------------------------------
    // Period flags
    // -------------------------------------------------------------------------
    // below is asynchronous to cal_clk and can pulse for a few microseconds
    // only, so each flag is set directly by the detector level and cleared at
    // the start of every period. hit_flag records below asserted, above_flag
    // records below released.
    logic hit_flag, above_flag;

    always_ff @(posedge cal_clk or posedge below)
        if (below) hit_flag <= 1'b1;
        else       hit_flag <= 1'b0;

    always_ff @(posedge cal_clk or negedge below)
        if (!below) above_flag <= 1'b1;
        else        above_flag <= 1'b0;

    // Flag synchronizers
    // The second stage runs on the falling edge, which gives the first stage
    // half a period to resolve and still decides each check one period after
    // it ends.
    logic hit_meta, above_meta, pass, above;

    always_ff @(posedge cal_clk or negedge rst_n)
        if (!rst_n) begin
            hit_meta   <= 1'b0;
            above_meta <= 1'b0;
        end else begin
            hit_meta   <= hit_flag;
            above_meta <= above_flag;
        end

    always_ff @(negedge cal_clk or negedge rst_n)
        if (!rst_n) begin
            pass  <= 1'b0;
            above <= 1'b0;
        end else begin
            pass  <= hit_meta;
            above <= above_meta;
        end

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // Edge k is the k-th rising edge of cal_clk after reset (the first is 0),
    // and the check of the period that starts at edge k is decided at edge k+2.
    // The decisions at edges 0 and 1 read flags from before edge 0 and are
    // ignored. After every code change the next decision belongs to the old
    // code and is ignored, and after a failing check one more is ignored so
    // that the stronger code can pump VNEG down. Periods from a code change to
    // the next:
    //
    //   step                  every check passes    fails at check n
    //   trial after a pass    4                     1 + n
    //   trial after a fail    5                     2 + n
    //   code-7 checks         5                     2 + n
    //
    // The first trial counts as one after a pass. The wait ends at edge 2 + k
    // when period k holds the first passing check after an above period, and
    // times out at edge 9. With k = 1, cal_done rises at edge 15 when every
    // trial passes and at edge 16 when every trial fails at its first check.
    typedef enum logic [1:0] {
        WAIT,
        TRIAL,
        CONFIRM,
        HOLD
    } state_t;

    state_t     state;
    logic [1:0] bit_index;
    logic [1:0] ignore;
    logic [1:0] passes;
    logic [2:0] periods;
    logic       seen_above;

    logic [2:0] bit_mask, next_mask, failed_code;

    assign bit_mask    = 3'b001 << bit_index;
    assign next_mask   = bit_mask >> 1;
    assign failed_code = trim | bit_mask;

    always_ff @(posedge cal_clk or negedge rst_n)
        if (!rst_n) begin
            state      <= WAIT;
            trim       <= 3'd7;
            bit_index  <= 2'd2;
            ignore     <= 2'd2;
            passes     <= 2'd0;
            periods    <= 3'd0;
            seen_above <= 1'b0;
            cal_done   <= 1'b0;
            cal_fail   <= 1'b0;
        end else if (ignore != 2'd0) begin
            ignore <= ignore - 2'd1;
        end else begin
            case (state)

                // Above, then a passing check in a later period
                WAIT: begin
                    if (above)
                        seen_above <= 1'b1;
                    if (seen_above && pass) begin
                        state  <= TRIAL;
                        trim   <= 3'b011;
                        ignore <= 2'd1;
                        passes <= 2'd0;
                    end else if (periods == 3'd7) begin
                        state    <= HOLD;
                        cal_done <= 1'b1;
                        cal_fail <= 1'b1;
                    end else begin
                        periods <= periods + 3'd1;
                    end
                end

                // Successive approximation
                TRIAL: begin
                    if (!pass) begin
                        passes <= 2'd0;
                        ignore <= 2'd2;
                        if (bit_index == 2'd0) begin
                            trim <= failed_code;
                            if (failed_code == 3'd7) begin
                                state <= CONFIRM;
                            end else begin
                                state    <= HOLD;
                                cal_done <= 1'b1;
                            end
                        end else begin
                            trim      <= failed_code & ~next_mask;
                            bit_index <= bit_index - 2'd1;
                        end
                    end else if (passes == 2'd2) begin
                        passes <= 2'd0;
                        ignore <= 2'd1;
                        if (bit_index == 2'd0) begin
                            state    <= HOLD;
                            cal_done <= 1'b1;
                        end else begin
                            trim      <= trim & ~next_mask;
                            bit_index <= bit_index - 2'd1;
                        end
                    end else begin
                        passes <= passes + 2'd1;
                    end
                end

                // Code 7 has no stronger code to fall back on
                CONFIRM: begin
                    if (!pass) begin
                        state    <= HOLD;
                        cal_done <= 1'b1;
                        cal_fail <= 1'b1;
                    end else if (passes == 2'd2) begin
                        state    <= HOLD;
                        cal_done <= 1'b1;
                    end else begin
                        passes <= passes + 2'd1;
                    end
                end

                HOLD: ;

            endcase
        end

endmodule
