// mash111 for the loop bench's ten-cycle runs: held in its preset state until run rises.
`timescale 1ps / 1ps

module mash_run_cosim #(
    parameter real NF = 23.7
) (
    input  logic [1:0] in,   // {div_clk, run}, first d_cosim input is the MSB
    output logic [3:0] p
);

    localparam logic [4:0]  N_INT = 5'($rtoi(NF));
    localparam logic [19:0] FRAC  = 20'($rtoi((NF - $rtoi(NF)) * 1048576.0 + 0.5));

    // run rises between div edges, so the gated clock has no short pulse
    mash111 modulator (
        .clk(in[1] & in[0]),
        .rst_n(1'b1),
        .n_int(N_INT),
        .frac(FRAC),
        .first_order(1'b0),
        .p(p)
    );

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
    end

endmodule
