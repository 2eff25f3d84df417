// Pump current trim by loop response time, on ref_clk, run in lock with the MASH first-order.
// For each bit of icp[5:0] from the top, the trial code is applied together with a phase step of
// +4 VCO cycles (+1 on four divide cycles, a request to the div_clk domain), and the loop settles.
// A step of -4 cycles then leaves the loop early, and we count reference cycles from its end to the
// first rise of `late` that holds three cycles, keeping the bit when the loop answers slower than the
// target. A result at either end of the code range is an end stop, and a step that never completes
// means no VCO count.

module pump_trim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [7:0] target,
    input  logic       late,          // sampled on the falling edge of ref_clk
    input  logic       step_done,     // toggles in the div_clk domain when a step ends, synchronised
    output logic       step_request,  // toggle to the div_clk domain
    output logic       step_down,     // direction of the next step, steady before the toggle
    output logic [5:0] code,
    output logic       done,
    output logic [2:0] error
);

    localparam int SETTLE_CYCLES  = 64;
    localparam int ANSWER_TIMEOUT = 31;
    localparam int MEASURE_LIMIT  = 127;
    localparam int HOLD_CYCLES    = 3;

    localparam logic [2:0] ERROR_END_STOP = 3'd2;
    localparam logic [2:0] ERROR_NO_COUNT = 3'd4;

    typedef enum logic [2:0] {IDLE, REQUEST, ANSWER, SETTLE, MEASURE, DECIDE} phase_t;

    phase_t     phase;
    logic [6:0] timer;
    logic [6:0] response;
    logic [1:0] held;
    logic [2:0] bit_index;
    logic [5:0] kept;
    logic       armed, done_seen;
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
            armed        <= 1'b0;
            done_seen    <= 1'b0;
            step_request <= 1'b0;
            step_down    <= 1'b0;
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
                        step_down <= 1'b0;
                        error     <= '0;
                        phase     <= REQUEST;
                    end
                end

                // step_down has been steady for a cycle
                REQUEST: begin
                    timer        <= '0;
                    done_seen    <= step_done;
                    step_request <= ~step_request;
                    phase        <= ANSWER;
                end

                ANSWER: begin
                    timer <= timer + 7'd1;
                    if (step_done != done_seen) begin
                        timer <= '0;
                        held  <= '0;
                        armed <= 1'b0;
                        if (step_down)
                            phase <= MEASURE;
                        else
                            phase <= SETTLE;
                    end else if (timer == 7'(ANSWER_TIMEOUT)) begin
                        error <= ERROR_NO_COUNT;
                        done  <= 1'b1;
                        phase <= IDLE;
                    end
                end

                SETTLE: begin
                    timer <= timer + 7'd1;
                    if (timer == 7'(SETTLE_CYCLES - 1)) begin
                        step_down <= 1'b1;
                        phase     <= REQUEST;
                    end
                end

                // the response is the cycle on which late rises and then holds
                MEASURE: begin
                    timer <= timer + 7'd1;
                    if (!late) begin
                        armed <= 1'b1;
                        held  <= '0;
                    end else if (armed) begin
                        if (held == 2'd0)
                            response <= timer;
                        held <= held + 2'd1;
                    end
                    if (armed && late && held == 2'(HOLD_CYCLES - 1))
                        phase <= DECIDE;
                    else if (timer == 7'(MEASURE_LIMIT)) begin
                        response <= 7'(MEASURE_LIMIT);
                        phase    <= DECIDE;
                    end
                end

                DECIDE: begin
                    kept      <= next_kept;
                    step_down <= 1'b0;
                    if (bit_index != 3'd0) begin
                        bit_index <= bit_index - 3'd1;
                        code      <= next_kept | (6'b000001 << (bit_index - 3'd1));
                        phase     <= REQUEST;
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
