// Behavioural divider for the loop bench's settling run: a counter on the oscillator's edges
// that reloads 16 + p, with mash111 clocked by its output as on the chip.
`timescale 1ps / 1ps

module mash_divider_cosim #(
    parameter real NF = 23.7,
    // oscillator edges before the first div edge
    parameter int FIRST = 40
) (
    input  logic [0:0] in,   // oscillator
    output logic [0:0] out   // div_clk
);

    localparam logic [4:0]  N_INT = 5'($rtoi(NF));
    localparam logic [19:0] FRAC  = 20'($rtoi((NF - $rtoi(NF)) * 1048576.0 + 0.5));

    logic [3:0] p_mash, p_flop;
    logic [7:0] count;
    logic [1:0] high;
    logic       div;

    mash111 modulator (
        .clk(div),
        .rst_n(1'b1),
        .n_int(N_INT),
        .frac(FRAC),
        .first_order(1'b0),
        .p(p_mash)
    );

    // modulator from its preset state, as if it had run
    initial begin
        modulator.reset_sync = 2'b11;
        modulator.order_sync = 2'b00;
        modulator.acc1 = '0;
        modulator.acc2 = '0;
        modulator.acc3 = '0;
        modulator.carry2_d = 1'b0;
        modulator.carry3_d = 1'b0;
        modulator.carry3_dd = 1'b0;
        modulator.p = 4'(N_INT - 5'd16);
        p_flop = 4'(N_INT - 5'd16);
        count = 8'(FIRST);
        high = '0;
        div = 1'b0;
    end

    // output flops between modulator and chain
    always @(posedge div)
        p_flop <= p_mash;

    // count VCO edges; the cycle that starts now takes the p registered one div edge ago
    always @(posedge in[0]) begin
        if (count == 8'd1) begin
            count <= 8'd16 + 8'(p_flop);
            div   <= 1'b1;
            high  <= 2'd2;
        end else begin
            count <= count - 8'd1;
            if (high == 2'd1)
                div <= 1'b0;
            if (high != 2'd0)
                high <= high - 2'd1;
        end
    end

    assign out[0] = div;

endmodule
