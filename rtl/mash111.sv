// Third-order MASH 1-1-1 setting the fractional divide ratio, clocked by div_clk.
// Three 20-bit accumulators in cascade give carries combined as c1 + (1 - z^-1) c2 + (1 - z^-1)^2 c3,
// whose mean is frac / 2^20 and whose quantisation noise rises at 60 dB/decade.
// The registered p = n_int - 16 + c drives the 2/3 chain, and first_order holds stages 2 and 3 for the pump trim.
// Reset clears p at once, with the VCO stopped, and is released through two flops on clk.

module mash111 (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [19:0] frac,
    input  logic        first_order,
    output logic [3:0]  p
);

    // reset synchroniser
    logic [1:0] reset_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    assign run_n = reset_sync[1];

    // first_order comes from the ref_clk domain
    // These flops take no reset, so the mode is settled by the time the reset release
    // has passed its own two flops.
    logic [1:0] order_sync;
    logic       order_one;

    always_ff @(posedge clk)
        order_sync <= {order_sync[0], first_order};

    assign order_one = order_sync[1];

    // accumulator cascade
    logic [19:0] acc1, acc2, acc3;
    logic [20:0] sum1, sum2, sum3;

    assign sum1 = {1'b0, acc1} + {1'b0, frac};
    assign sum2 = {1'b0, acc2} + {1'b0, sum1[19:0]};
    assign sum3 = {1'b0, acc3} + {1'b0, sum2[19:0]};

    // noise-shaping sum
    logic       carry2, carry3;
    logic       carry2_d, carry3_d, carry3_dd;
    logic [2:0] c_plus_3;
    logic [6:0] p_sum;
    logic [3:0] p_next;

    // Held stages still pass on their delayed carries, so no cycle is lost at a mode change.
    assign carry2 = sum2[20] & ~order_one;
    assign carry3 = sum3[20] & ~order_one;

    // c + 3 stays in 0..7, so the sum works unsigned
    assign c_plus_3 = 3'd3 + 3'(sum1[20]) + 3'(carry2) - 3'(carry2_d)
                      + 3'(carry3) - 3'({carry3_d, 1'b0}) + 3'(carry3_dd);

    // p = n_int - 16 + c, saturating at the divider's range instead of wrapping
    assign p_sum  = 7'(n_int) + 7'(c_plus_3) - 7'd19;
    assign p_next = p_sum[6] ? 4'd0 : (p_sum > 7'd15) ? 4'd15 : p_sum[3:0];

    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            acc1      <= '0;
            acc2      <= '0;
            acc3      <= '0;
            carry2_d  <= 1'b0;
            carry3_d  <= 1'b0;
            carry3_dd <= 1'b0;
            p         <= '0;
        end else begin
            acc1 <= sum1[19:0];
            if (!order_one) begin
                acc2 <= sum2[19:0];
                acc3 <= sum3[19:0];
            end
            carry2_d  <= carry2;
            carry3_d  <= carry3;
            carry3_dd <= carry3_d;
            p         <= p_next;
        end
    end

endmodule
