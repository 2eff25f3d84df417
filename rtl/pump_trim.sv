// Pump current trim by loop response, on ref_clk, run in lock with the MASH first-order.
// For each bit of icp[5:0] from the top, the trial code is applied and the loop settles. The divider
// then takes one VCO cycle fewer on four divide cycles, so the lag falls well below the `late`
// threshold, and we count reference cycles until `late` first reads set again. After a shorter settle
// the same is done upward. The bit stays when the two counts add up to more than twice the target,
// and finally the nearer of the two bracketing codes is kept. A code under 10 or at the top is an end
// stop. Both steps of the kept code must have come back, and not through `wide`, or they are tried
// again with a longer wait (a manual code gets only this check). A loop with no pump current drifts
// back after one step at most, and after the other only by slipping through the PFD's wide window,
// so one that fails the check does not correct and the trim ends with no lock. A pattern that never
// completes means no VCO count. A start restarts the trim from any phase, and run low abandons it.

module pump_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic [7:0] target,
    input  logic       check_only,    // a manual code, only checked
    input  logic [5:0] manual_code,
    input  logic       late,          // sampled on the falling edge of ref_clk
    input  logic       wide,          // likewise
    input  logic       step_done,     // toggles in the div_clk domain when a pattern ends, synchronised
    output logic       step_request,  // toggle to the div_clk domain
    output logic       step_up,       // the pattern's sign, set with the toggle and settled long before
                                      // the div_clk domain sees it through three flops
    output logic [5:0] code,
    output logic       done,
    output logic [2:0] error
);

    localparam int SETTLE_CYCLES  = 24;
    localparam int UP_SETTLE      = 16;
    localparam int FIRST_SETTLE   = 128;  // the trim word and first-order MASH move the lock point
    localparam int ANSWER_TIMEOUT = 31;
    localparam int RETURN_LIMIT   = 63;
    localparam int CHECK_LIMIT    = 127;  // a loop at a third of the target's gain still comes back
    localparam int LOWEST_CODE    = 10;

    localparam logic [2:0] ERROR_END_STOP = 3'd2;
    localparam logic [2:0] ERROR_NO_LOCK  = 3'd3;
    localparam logic [2:0] ERROR_NO_COUNT = 3'd4;

    typedef enum logic [2:0] {IDLE, SETTLE, ANSWER, MEASURE, DECIDE} phase_t;

    phase_t     phase;
    logic [6:0] timer, down_time;
    logic [3:0] wide_count;           // cycles with wide through a pair, up to 15
    logic [7:0] response, response_slow, response_fast;
    logic [2:0] bit_index;
    logic [5:0] kept;
    logic       first_settle, armed, done_seen, checking;
    logic       returned, slow_returned;
    logic       slow, fast_seen, faster_nearer, crossed;
    logic [5:0] next_kept, final_code;
    logic [8:0] twice_target;

    // slower than the target wants more current, so the bit stays
    assign twice_target = {target, 1'b0};
    assign slow         = {1'b0, response} > twice_target;
    assign next_kept    = slow ? code : kept;

    // The last code that answered slow is next_kept and the last that answered fast is
    // next_kept + 1, so the final choice compares their two answers with the target.
    logic [7:0] last_slow, last_fast;

    assign last_slow     = slow ? response : response_slow;
    assign last_fast     = slow ? response_fast : response;
    assign faster_nearer = (fast_seen || !slow) && next_kept != 6'd63
                           && twice_target - {1'b0, last_fast} < {1'b0, last_slow} - twice_target;
    assign final_code    = faster_nearer ? next_kept + 6'd1 : next_kept;

    // The lag leaves one side of the threshold and is back once late first reads that side again, on
    // the dither's nearest level, so no settled reading is needed.
    assign crossed = step_up ? !late : late;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            timer         <= '0;
            down_time     <= '0;
            wide_count    <= '0;
            response      <= '0;
            response_slow <= '0;
            response_fast <= '0;
            bit_index     <= 3'd5;
            kept          <= '0;
            code          <= 6'd32;
            first_settle  <= 1'b1;
            armed         <= 1'b0;
            done_seen     <= 1'b0;
            checking      <= 1'b0;
            returned      <= 1'b0;
            slow_returned <= 1'b0;
            fast_seen     <= 1'b0;
            step_request  <= 1'b0;
            step_up       <= 1'b0;
            done          <= 1'b0;
            error         <= '0;
        end else begin
            done <= 1'b0;
            if (!run) begin
                // A trim abandoned part way leaves through a state that holds the div_clk domain
                // in reset, so its answer toggle starts from 0 again and so does the request.
                phase        <= IDLE;
                step_request <= 1'b0;
                step_up      <= 1'b0;
            end else if (start) begin
                kept         <= '0;
                bit_index    <= 3'd5;
                code         <= check_only ? manual_code : 6'b100000;
                checking     <= check_only;
                timer        <= '0;
                first_settle <= 1'b1;
                fast_seen    <= 1'b0;
                step_up      <= 1'b0;
                error        <= '0;
                phase        <= SETTLE;
            end else begin
                case (phase)
                    IDLE: ;

                    SETTLE: begin
                        timer <= timer + 7'd1;
                        if (timer == (first_settle ? 7'(FIRST_SETTLE - 1)
                                      : step_up ? 7'(UP_SETTLE - 1) : 7'(SETTLE_CYCLES - 1))) begin
                            first_settle <= 1'b0;
                            timer        <= '0;
                            wide_count   <= step_up ? wide_count : '0;
                            done_seen    <= step_done;
                            step_request <= ~step_request;
                            phase        <= ANSWER;
                        end
                    end

                    ANSWER: begin
                        timer <= timer + 7'd1;
                        if (step_done != done_seen) begin
                            timer     <= '0;
                            done_seen <= step_done;
                            armed     <= 1'b0;
                            phase     <= MEASURE;
                        end else if (timer == 7'(ANSWER_TIMEOUT)) begin
                            error <= ERROR_NO_COUNT;
                            done  <= 1'b1;
                            phase <= IDLE;
                        end
                    end

                    // The count arms once late reads the step's side, and ends when it first reads
                    // the other side. A downward step that never comes back ends the trial, slow
                    // and not returned.
                    MEASURE: begin
                        timer <= timer + 7'd1;
                        if (wide && wide_count != 4'd15)
                            wide_count <= wide_count + 4'd1;
                        if (!crossed)
                            armed <= 1'b1;
                        if ((armed && crossed) || timer == (checking ? 7'(CHECK_LIMIT) : 7'(RETURN_LIMIT))) begin
                            timer <= '0;
                            if (!step_up && armed && crossed) begin
                                down_time <= timer;
                                step_up   <= 1'b1;
                                phase     <= SETTLE;
                            end else begin
                                returned <= step_up && armed && crossed && wide_count != 4'd15;
                                response <= step_up ? {1'b0, down_time} + {1'b0, timer}
                                                    : {1'b0, timer} << 1;
                                step_up  <= 1'b0;
                                phase    <= DECIDE;
                            end
                        end
                    end

                    DECIDE: begin
                        timer <= '0;
                        if (checking) begin
                            done  <= 1'b1;
                            phase <= IDLE;
                            if (!returned)
                                error <= ERROR_NO_LOCK;
                            else if (!check_only && (code == 6'd63 || code < 6'(LOWEST_CODE)))
                                error <= ERROR_END_STOP;
                        end else begin
                            kept <= next_kept;
                            if (slow) begin
                                response_slow <= response;
                                slow_returned <= returned;
                            end else begin
                                response_fast <= response;
                                fast_seen     <= 1'b1;
                            end
                            if (bit_index != 3'd0) begin
                                bit_index <= bit_index - 3'd1;
                                code      <= next_kept | (6'b000001 << (bit_index - 3'd1));
                                phase     <= SETTLE;
                            end else if (!faster_nearer && next_kept != 6'd0
                                         && !(slow ? returned : slow_returned)) begin
                                // a code that answered fast has come back, a slow one may not have
                                code     <= final_code;
                                checking <= 1'b1;
                                phase    <= SETTLE;
                            end else begin
                                code  <= final_code;
                                done  <= 1'b1;
                                phase <= IDLE;
                                if (final_code == 6'd63 || final_code < 6'(LOWEST_CODE))
                                    error <= ERROR_END_STOP;
                            end
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
