// Pump current trim by loop response time, on ref_clk, run in lock with the MASH first-order.
// For each bit of icp[5:0] from the top, the trial code is applied and the loop let settle, then the
// divider takes 4 VCO cycles more and 4 fewer (a request to the div_clk domain). We count reference
// cycles from the end of that pattern to the first change of `late` that holds three cycles, and keep
// the bit when the loop answers slower than the target. A result at either end of the code range is
// reported as an end stop, and a pattern that never completes as no VCO count.

module pump_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] target,
    input  logic       late,          // sampled on the falling edge of ref_clk
    input  logic       step_done,     // toggles in the div_clk domain when a pattern ends, synchronised
    output logic       step_request,  // toggle to the div_clk domain
    output logic [5:0] code,
    output logic       done,
    output logic [2:0] error
);

    localparam int SETTLE_CYCLES   = 48;
    localparam int ANSWER_TIMEOUT  = 31;
    localparam int MEASURE_LIMIT   = 127;
    localparam int HOLD_CYCLES     = 3;

    localparam logic [2:0] ERROR_END_STOP = 3'd2;
    localparam logic [2:0] ERROR_NO_COUNT = 3'd4;

    typedef enum logic [2:0] {IDLE, SETTLE, PATTERN, MEASURE, DECIDE} phase_t;

    phase_t     phase;
    logic [6:0] timer;
    logic [6:0] response;
    logic [1:0] held;
    logic [2:0] bit_index;
    logic [5:0] kept;
    logic       late_before, done_seen;
    logic       slow;
    logic [5:0] next_kept;

    // slower than the target wants more current, so the bit stays
    assign slow      = {1'b0, response} > target;
    assign next_kept = slow ? code : kept;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase        <= IDLE;
            timer        <= '0;
            response     <= '0;
            held         <= '0;
            bit_index    <= 3'd5;
            kept         <= '0;
            code         <= 6'd32;
            late_before  <= 1'b0;
            done_seen    <= 1'b0;
            step_request <= 1'b0;
            done         <= 1'b0;
            error        <= '0;
        end else begin
            done <= 1'b0;
            case (phase)
                IDLE: begin
                    if (start) begin
                        kept      <= '0;
                        bit_index <= 3'd5;
                        code      <= 6'b100000;
                        timer     <= '0;
                        error     <= '0;
                        phase     <= SETTLE;
                    end
                end

                SETTLE: begin
                    timer <= timer + 7'd1;
                    if (timer == 7'(SETTLE_CYCLES - 1)) begin
                        timer        <= '0;
                        done_seen    <= step_done;
                        step_request <= ~step_request;
                        phase        <= PATTERN;
                    end
                end

                PATTERN: begin
                    timer <= timer + 7'd1;
                    if (step_done != done_seen) begin
                        timer       <= '0;
                        held        <= '0;
                        late_before <= late;
                        phase       <= MEASURE;
                    end else if (timer == 7'(ANSWER_TIMEOUT)) begin
                        error <= ERROR_NO_COUNT;
                        done  <= 1'b1;
                        phase <= IDLE;
                    end
                end

                // response = cycle on which late first changed for good
                MEASURE: begin
                    timer <= timer + 7'd1;
                    if (late != late_before) begin
                        if (held == 2'd0)
                            response <= timer;
                        held <= held + 2'd1;
                    end else
                        held <= '0;
                    if (late != late_before && held == 2'(HOLD_CYCLES - 1))
                        phase <= DECIDE;
                    else if (timer == 7'(MEASURE_LIMIT)) begin
                        response <= 7'(MEASURE_LIMIT);
                        phase    <= DECIDE;
                    end
                end

                DECIDE: begin
                    kept  <= next_kept;
                    timer <= '0;
                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                        code      <= next_kept | (6'b000001 << (bit_index - 3'd1));
                        phase     <= SETTLE;
                    end else begin
                        code  <= next_kept;
                        done  <= 1'b1;
                        phase <= IDLE;
                        if (next_kept == 6'd63 || next_kept == 6'd0)
                            error <= ERROR_END_STOP;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

endmodule
