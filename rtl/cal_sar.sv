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
    // the start of its window. first_flag and second_flag record below
    // asserted in the first and the second half of the period, above_flag
    // records below released at any time in it.
    logic first_flag, second_flag, above_flag;

    always_ff @(posedge cal_clk or posedge below)
        if (below) first_flag <= 1'b1;
        else       first_flag <= 1'b0;

    always_ff @(negedge cal_clk or posedge below)
        if (below) second_flag <= 1'b1;
        else       second_flag <= 1'b0;

    always_ff @(posedge cal_clk or negedge below)
        if (!below) above_flag <= 1'b1;
        else        above_flag <= 1'b0;

    // Flag synchronizers
    // Each flag is sampled at the end of its window. The last stage runs on
    // the falling edge, which gives the second-half and above samples half a
    // period to resolve and still decides each check one period after it
    // ends.
    logic first_meta, second_meta, above_meta, pass, above;

    always_ff @(negedge cal_clk or negedge rst_n)
        if (!rst_n) first_meta <= 1'b0;
        else        first_meta <= first_flag;

    always_ff @(posedge cal_clk or negedge rst_n)
        if (!rst_n) begin
            second_meta <= 1'b0;
            above_meta  <= 1'b0;
        end else begin
            second_meta <= second_flag;
            above_meta  <= above_flag;
        end

    always_ff @(negedge cal_clk or negedge rst_n)
        if (!rst_n) begin
            pass  <= 1'b0;
            above <= 1'b0;
        end else begin
            pass  <= first_meta && second_meta;
            above <= above_meta;
        end

    // -------------------------------------------------------------------------
    // Search
    // -------------------------------------------------------------------------
    // Edge k is the k-th rising edge of cal_clk after reset (the first is 0),
    // and the check of the period that starts at edge k is decided at edge
    // k+2. The decisions at edges 0 and 1 read flags from before edge 0, and
    // the first decision after a code change belongs to the old code, so all
    // three are ignored.
    //
    // A check passes when below was asserted in both halves of its period and
    // released at some time in it. A code too weak for the load can keep below
    // asserted for several periods on the reservoir's charge alone, so a check
    // also needs a release. A code that only just outruns the load pulls VNEG
    // back to the trip in more than half a period, and a single edge of below
    // in each period would let it pass three checks on a limit cycle of up to
    // 1.5 ms. Asking for below in each half holds only codes whose pump-down
    // from the release trip takes less than about half a period. A code is
    // accepted after three passing checks in a row.
    //
    // Code 7 is accepted first, in the wait that follows reset, so a late or
    // repeated reset that finds the loop regulating starts the search at once.
    // The wait times out with cal_fail at edge 9, after eight periods. A trial
    // takes at most four periods and starts straight after the decision that
    // ends the one before, so when code 7 is accepted at edge 6 cal_done rises
    // by edge 18 on every path. cal_fail is final when cal_done rises.
    typedef enum logic [1:0] {
        WAIT,
        TRIAL,
        HOLD
    } state_t;

    state_t     state;
    logic [1:0] bit_index;
    logic [1:0] ignore;
    logic [1:0] passes;
    logic [3:0] periods;

    logic [2:0] bit_mask, next_mask, failed_code;
    logic       check, accepted;

    assign bit_mask    = 3'b001 << bit_index;
    assign next_mask   = bit_mask >> 1;
    assign failed_code = trim | bit_mask;
    assign check       = pass && above;
    assign accepted    = check && passes == 2'd2;

    always_ff @(posedge cal_clk or negedge rst_n)
        if (!rst_n) begin
            state     <= WAIT;
            trim      <= 3'd7;
            bit_index <= 2'd2;
            ignore    <= 2'd2;
            passes    <= 2'd0;
            periods   <= 4'd0;
            cal_done  <= 1'b0;
            cal_fail  <= 1'b0;
        end else if (ignore != 2'd0) begin
            ignore <= ignore - 2'd1;
        end else begin
            case (state)

                // Code 7, three passing checks
                WAIT: begin
                    periods <= periods + 4'd1;
                    if (accepted) begin
                        state  <= TRIAL;
                        trim   <= 3'b011;
                        ignore <= 2'd1;
                        passes <= 2'd0;
                    end else if (periods == 4'd7) begin
                        state    <= HOLD;
                        cal_done <= 1'b1;
                        cal_fail <= 1'b1;
                    end else begin
                        passes <= check ? passes + 2'd1 : 2'd0;
                    end
                end

                // Successive approximation
                TRIAL: begin
                    if (!check || accepted) begin
                        ignore <= 2'd1;
                        passes <= 2'd0;
                        if (bit_index == 2'd0) begin
                            state    <= HOLD;
                            cal_done <= 1'b1;
                            if (!accepted)
                                trim <= failed_code;
                        end else if (accepted) begin
                            trim      <= trim & ~next_mask;
                            bit_index <= bit_index - 2'd1;
                        end else begin
                            trim      <= failed_code & ~next_mask;
                            bit_index <= bit_index - 2'd1;
                        end
                    end else begin
                        passes <= passes + 2'd1;
                    end
                end

                default: ;

            endcase
        end

endmodule
