// Reset test of lonsac_ctrl: every output known after reset, with div_clk running and stopped
`timescale 1ns / 1ps

module reset_tb;

    logic        ref_clk = 1'b0, div_clk = 1'b0, div_running = 1'b0, rst_n = 1'bx;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic        late = 1'b0, wide = 1'b0, vt_low = 1'b0, vt_high = 1'b0;
    logic [31:0] prdata;
    logic        pready, pslverr, en, hold, locked;
    logic [3:0]  band, p;
    logic [5:0]  icp;

    int unknown_outputs = 0;

    lonsac_ctrl dut (.*);

    always #5 ref_clk = ~ref_clk;
    always #3.3 if (div_running) div_clk = ~div_clk;

    task automatic check(input string when);
        logic [63:0] outputs;
        outputs = {prdata, pready, pslverr, en, hold, band, icp, p, locked};
        for (int i = 0; i < 64; i++)
            if ($isunknown(outputs[i])) begin
                unknown_outputs++;
                $display("unknown output bit %0d %s", i, when);
            end
    endtask

    initial begin
        // div_clk stopped, as with the VCO off
        #1 rst_n = 1'b0;
        #20 check("in reset, div_clk stopped");
        rst_n = 1'b1;
        #100 check("after reset, div_clk stopped");

        // div_clk running
        div_running = 1'b1;
        rst_n = 1'b0;
        #50 check("in reset, div_clk running");
        rst_n = 1'b1;
        #200 check("after reset, div_clk running");

        // stopped again, reset with no div edge at all
        div_running = 1'b0;
        rst_n = 1'b0;
        #30 check("in reset, div_clk stopped again");
        rst_n = 1'b1;
        #100 check("after reset, div_clk stopped again");

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
