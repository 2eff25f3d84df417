// mash111 inside ngspice d_cosim, with one input and one output vector
`timescale 1ps / 1ps

module mash111_cosim #(
    parameter real NF = 23.7,
    // loop bench start: the modulator as if it had run, so the divider sees N from its first cycle
    parameter bit PRESET = 1'b0
) (
    input  logic [1:0] in,   // {div_clk, rst_n}, first d_cosim input is the MSB
    output logic [3:0] p
);

    localparam logic [4:0]  N_INT = 5'($rtoi(NF));
    localparam logic [19:0] FRAC  = 20'($rtoi((NF - $rtoi(NF)) * 1048576.0 + 0.5));

    mash111 modulator (
        .clk(in[1]),
        .rst_n(in[0]),
        .n_int(N_INT),
        .frac(FRAC),
        .first_order(1'b0),
        .p(p)
    );

    // preset state, in place of a reset the loop bench does not run
    if (PRESET) begin : start_state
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
    end

endmodule
