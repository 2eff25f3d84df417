// The loop model with its register bus, shared by the benches around it
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [7:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    logic        pready, pslverr;
    logic        ref_clk, div_clk, en, hold, locked, late, wide, vt_low, vt_high;
    logic [3:0]  band, p;
    logic [5:0]  icp;
    real         vtune_v, lag_s, freq_hz;

    lonsac_model dut (.*);

    task automatic apb_write(input logic [7:0] address, input logic [31:0] data);
        @(negedge ref_clk);
        psel = 1'b1; pwrite = 1'b1; paddr = address; pwdata = data;
        @(negedge ref_clk);
        penable = 1'b1;
        @(negedge ref_clk);
        psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
    endtask
