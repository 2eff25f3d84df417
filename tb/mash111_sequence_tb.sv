// mash111 run at one word, writing each divide cycle's p to a file for the noise budget
`timescale 1ns / 1ps

module mash111_sequence_tb #(
    parameter real NF = 23.7,
    parameter int  CYCLES = 65536,
    parameter      OUT = "mash_sequence.txt"
);

    localparam logic [4:0]  N_INT = 5'($rtoi(NF));
    localparam logic [19:0] FRAC  = 20'($rtoi((NF - $rtoi(NF)) * 1048576.0 + 0.5));

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [3:0] p;
    int         file;

    mash111 dut (
        .clk(clk),
        .rst_n(rst_n),
        .n_int(N_INT),
        .frac(FRAC),
        .first_order(1'b0),
        .p(p)
    );

    always #5 clk = ~clk;

    initial begin
        file = $fopen(OUT, "w");
        if (file == 0)
            $fatal(1, "cannot open %s", OUT);
        $fdisplay(file, "# n_int %0d frac %0d", N_INT, FRAC);
        #12 rst_n = 1'b1;
        // two flops of release, then the first registered p
        repeat (4) @(negedge clk);
        repeat (CYCLES) begin
            $fdisplay(file, "%0d", p);
            @(negedge clk);
        end
        $fclose(file);
        $finish;
    end

endmodule
