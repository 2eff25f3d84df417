// Pump current trim by loop response time, on ref_clk, run in lock with the MASH first-order.
// For each bit of icp[5:0] from the top, the trial code is applied and the loop settles. The divider
// then takes one VCO cycle more on four divide cycles and one fewer on the next four, twice over (a
// request to the div_clk domain each time), which pulls the loop off its lock point and lets it come
// back. The trim word is rounded to eighths, so `late` counted over eight cycles covers one period of
// the first-order dither. We count reference cycles from the end of the second pattern until that
// count is back within two of its settled value, keep the bit when the loop answers slower than the
// target, and finally keep whichever of the two bracketing codes answered nearer the target. A code
// under 10 or at the top is an end stop, and a pattern that never completes means no VCO count. A
// start restarts the trim from any phase, and run low abandons it.

module pump_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       run,
    input  logic [7:0] target,
    input  logic       band_fast,     // the loop locks below vmid, with less range below than above
    input  logic       late,          // sampled on the falling edge of ref_clk
    input  logic       step_done,     // toggles in the div_clk domain when a pattern ends, synchronised
    output logic       step_request,  // toggle to the div_clk domain
    output logic       step_down,     // pattern -1 first, set with the toggle and settled long before
                                      // the div_clk domain sees it through three flops
    output logic [5:0] code,
    output logic       done,
    output logic [2:0] error
);

    localparam int SETTLE_CYCLES  = 48;
    localparam int FIRST_SETTLE   = 128;  // the trim word and first-order MASH move the lock point
    localparam int ANSWER_TIMEOUT = 31;
    localparam int MEASURE_LIMIT  = 127;
    localparam int PATTERNS       = 2;
    localparam int WINDOW         = 8;    // one period of the first-order dither on the trim word
    localparam int RETURN_MARGIN  = 2;    // about 100 ps of lag when the dither spans the threshold
    localparam int ARM_MARGIN     = 2;
    localparam int ARM_LIMIT      = 24;
    localparam int LOWEST_CODE    = 10;

    localparam logic [2:0] ERROR_END_STOP = 3'd2;
    localparam logic [2:0] ERROR_NO_COUNT = 3'd4;

    typedef enum logic [2:0] {IDLE, SETTLE, ANSWER, MEASURE, DECIDE} phase_t;

    phase_t            phase;
    logic [6:0]        timer;
    logic [6:0]        response, response_slow, response_fast;
    logic [WINDOW-1:0] history, window;
    logic [4:0]        late_count, settled, return_count;
    logic              go_down;
    logic [2:0]        bit_index;
    logic [1:0]        patterns_left;
    logic [5:0]        kept;
    logic              armed, done_seen;
    logic              slow, fast_seen, faster_nearer;
    logic [5:0]        next_kept, final_code;
    logic [8:0]        past_target;

    // slower than the target wants more current, so the bit stays
    assign slow      = {1'b0, response} > target;
    assign next_kept = slow ? code : kept;

    // The last code that answered slow is next_kept and the last that answered fast is
    // next_kept + 1, so the final choice compares their two answers with the target.
    logic [6:0] last_slow, last_fast;

    assign last_slow     = slow ? response : response_slow;
    assign last_fast     = slow ? response_fast : response;
    assign faster_nearer = (fast_seen || !slow) && next_kept != 6'd63
                           && {1'b0, target} - {2'b00, last_fast} < {2'b00, last_slow} - {1'b0, target};
    assign final_code    = faster_nearer ? next_kept + 6'd1 : next_kept;

    // a slow answer is known by then and is not waited for
    assign past_target = {1'b0, target} + 9'(WINDOW / 2 + RETURN_MARGIN);

    // last WINDOW samples of late, this cycle's included, turned over when -1 comes first
    assign window = {history[WINDOW-2:0], late ^ step_down};

    always_comb begin
        late_count = '0;
        for (int i = 0; i < WINDOW; i++)
            late_count = late_count + 5'(window[i]);
    end

    // The pattern is run so that the lag leaves the side of the threshold on which the settled loop
    // sits, because only then does the count swing through its whole range. A loop that sits on the
    // threshold takes the direction that moves the VCO toward vmid.
    assign go_down = late_count < 5'(WINDOW / 2) || (late_count == 5'(WINDOW / 2) && band_fast);
    assign settled = go_down ? 5'(WINDOW) - late_count : late_count;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            timer         <= '0;
            response      <= '0;
            response_slow <= '0;
            response_fast <= '0;
            fast_seen     <= 1'b0;
            history       <= '0;
            bit_index     <= 3'd5;
            patterns_left <= '0;
            kept          <= '0;
            code          <= 6'd32;
            armed         <= 1'b0;
            return_count  <= 5'(WINDOW / 2);
            done_seen     <= 1'b0;
            step_request  <= 1'b0;
            step_down     <= 1'b0;
            done          <= 1'b0;
            error         <= '0;
        end else begin
            done <= 1'b0;
            if (!run) begin
                // A trim abandoned part way leaves through a state that holds the div_clk domain
                // in reset, so its answer toggle starts from 0 again and so does the request.
                phase        <= IDLE;
                step_request <= 1'b0;
                step_down    <= 1'b0;
            end else if (start) begin
                kept      <= '0;
                bit_index <= 3'd5;
                code      <= 6'b100000;
                timer     <= '0;
                fast_seen <= 1'b0;
                step_down <= 1'b0;
                error     <= '0;
                phase     <= SETTLE;
            end else begin
                case (phase)
                    IDLE: ;

                    // The return counts once the count is back within RETURN_MARGIN of its settled
                    // value, which the word moves less than a fixed half window.
                    SETTLE: begin
                        timer   <= timer + 7'd1;
                        history <= window;
                        if (timer == (bit_index == 3'd5 ? 7'(FIRST_SETTLE - 1) : 7'(SETTLE_CYCLES - 1))) begin
                            step_down     <= go_down;
                            return_count  <= settled - 5'(RETURN_MARGIN);
                            timer         <= '0;
                            done_seen     <= step_done;
                            step_request  <= ~step_request;
                            patterns_left <= 2'(PATTERNS - 1);
                            phase         <= ANSWER;
                        end
                    end

                    ANSWER: begin
                        timer   <= timer + 7'd1;
                        history <= window;
                        if (step_done != done_seen) begin
                            timer     <= '0;
                            done_seen <= step_done;
                            if (patterns_left != 2'd0) begin
                                patterns_left <= patterns_left - 2'd1;
                                step_request  <= ~step_request;
                            end else begin
                                armed <= 1'b0;
                                phase <= MEASURE;
                            end
                        end else if (timer == 7'(ANSWER_TIMEOUT)) begin
                            error <= ERROR_NO_COUNT;
                            done  <= 1'b1;
                            phase <= IDLE;
                        end
                    end

                    // The count arms once the last half window reads well clear of the settled
                    // value soon after the patterns, which a loop too slow to pull the lag clear
                    // never shows. A fast loop swings back within a window, so the arming looks at
                    // half of it, and the return then needs the half window back as well as the
                    // whole. The answer is taken half a window before the window is back.
                    MEASURE: begin
                        timer   <= timer + 7'd1;
                        history <= window;
                        if (!armed && late_count + 5'(ARM_MARGIN) <= return_count && timer < 7'(ARM_LIMIT))
                            armed <= 1'b1;
                        if (armed && late_count >= return_count) begin
                            response <= (timer > 7'(WINDOW / 2)) ? timer - 7'(WINDOW / 2) : '0;
                            phase    <= DECIDE;
                        end else if (timer == 7'(MEASURE_LIMIT) || {2'b00, timer} > past_target) begin
                            response <= timer;
                            phase    <= DECIDE;
                        end
                    end

                    DECIDE: begin
                        kept      <= next_kept;
                        timer     <= '0;
                        step_down <= 1'b0;
                        if (slow)
                            response_slow <= response;
                        else begin
                            response_fast <= response;
                            fast_seen     <= 1'b1;
                        end
                        if (bit_index != 3'd0) begin
                            bit_index <= bit_index - 3'd1;
                            code      <= next_kept | (6'b000001 << (bit_index - 3'd1));
                            phase     <= SETTLE;
                        end else begin
                            code  <= final_code;
                            done  <= 1'b1;
                            phase <= IDLE;
                            if (final_code == 6'd63 || final_code < 6'(LOWEST_CODE))
                                error <= ERROR_END_STOP;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
