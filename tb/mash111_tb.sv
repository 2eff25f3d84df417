// Self-checking bench for mash111
`timescale 1ns / 1ps

module mash111_tb;

    localparam int  RUN_CYCLES   = 1 << 17;
    localparam int  BLOCK        = 8192;
    localparam int  BINS         = 8;
    localparam real PI           = 3.14159265358979;
    localparam real SLOPE_TARGET = 60.0;
    localparam real SLOPE_TOL    = 6.0;

    logic        clk = 1'b0;
    logic        clk_en = 1'b1;
    logic        rst_n = 1'b1;
    logic [4:0]  n_int = 5'd23;
    logic [19:0] frac = '0;
    logic        first_order = 1'b0;
    logic [3:0]  p;

    int failures = 0;

    mash111 dut (
        .clk(clk),
        .rst_n(rst_n),
        .n_int(n_int),
        .frac(frac),
        .first_order(first_order),
        .p(p)
    );

    always #5 if (clk_en) clk = ~clk;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0t: %s", $realtime, what);
    endtask

    // Goertzel bins, low group near 0.0048 and high group a decade above
    real coef [0:2*BINS-1];
    real s1 [0:2*BINS-1];
    real s2 [0:2*BINS-1];
    real power [0:2*BINS-1];

    function automatic int bin_index(input int i);
        return (i < BINS) ? 36 + i : 360 + 10 * (i - BINS);
    endfunction

    task automatic set_word(input real nf);
        n_int = $rtoi(nf);
        frac  = $rtoi((nf - n_int) * 1048576.0 + 0.5);
    endtask

    task automatic reset_and_start();
        @(negedge clk);
        rst_n = 1'b0;
        @(negedge clk);
        rst_n = 1'b1;
        // two flops of release, then the first registered p
        repeat (3) @(negedge clk);
    endtask

    // One long run at a word, checking mean, ranges and noise slope
    task automatic run_word(input real nf, input bit order_one, input bit spectrum);
        real    word, mean, bound, slope, p_low, p_high, x, w;
        longint total;
        int     c, c_min, c_max, n;

        set_word(nf);
        first_order = order_one;
        word = n_int + frac / 1048576.0;
        reset_and_start();

        for (int i = 0; i < 2 * BINS; i++) begin
            coef[i]  = 2.0 * $cos(2.0 * PI * bin_index(i) / BLOCK);
            power[i] = 0.0;
        end

        total = 0;
        c_min = 99;
        c_max = -99;
        for (n = 0; n < RUN_CYCLES; n++) begin
            if (n % BLOCK == 0)
                for (int i = 0; i < 2 * BINS; i++) begin
                    s1[i] = 0.0;
                    s2[i] = 0.0;
                end

            if ((^p) === 1'bx)
                fail("p unknown");
            c = int'(p) - (int'(n_int) - 16);
            total += 16 + p;
            if (c < c_min) c_min = c;
            if (c > c_max) c_max = c;
            if (p < 4 || p > 12)
                fail($sformatf("p = %0d outside 4..12 at N.F %.2f", p, nf));

            if (spectrum) begin
                // Hann squared window, so leakage stays within two bins
                w = 0.5 - 0.5 * $cos(2.0 * PI * (n % BLOCK) / BLOCK);
                x = (16.0 + p - word) * w * w;
                for (int i = 0; i < 2 * BINS; i++) begin
                    real s;
                    s     = x + coef[i] * s1[i] - s2[i];
                    s2[i] = s1[i];
                    s1[i] = s;
                end
                if (n % BLOCK == BLOCK - 1)
                    for (int i = 0; i < 2 * BINS; i++)
                        power[i] += s1[i] * s1[i] + s2[i] * s2[i] - coef[i] * s1[i] * s2[i];
            end

            @(negedge clk);
        end

        mean = real'(total) / RUN_CYCLES;
        // the carry sums telescope, so the count stays within 4 moduli of the word
        bound = 8.0 / RUN_CYCLES;
        $display("N.F %.2f order %0d: mean modulus %.7f, word %.7f, error %.2e, c in %0d..%0d",
                 nf, order_one ? 1 : 3, mean, word, mean - word, c_min, c_max);
        if (mean - word > bound || word - mean > bound)
            fail($sformatf("mean %.7f differs from word %.7f", mean, word));
        if (mean - nf > bound + 1.0e-6 || nf - mean > bound + 1.0e-6)
            fail($sformatf("mean %.7f differs from N.F %.2f", mean, nf));

        if (order_one) begin
            if (c_min < 0 || c_max > 1)
                fail($sformatf("first-order c in %0d..%0d", c_min, c_max));
        end else if (c_min < -3 || c_max > 4) begin
            fail($sformatf("c in %0d..%0d", c_min, c_max));
        end

        if (spectrum) begin
            p_low  = 0.0;
            p_high = 0.0;
            for (int i = 0; i < BINS; i++) begin
                p_low  += power[i];
                p_high += power[BINS + i];
            end
            slope = 10.0 * $log10(p_high / p_low);
            $display("N.F %.2f: bin power %.1f dB at f = 0.0048, %.1f dB at f = 0.048, slope %.1f dB/decade",
                     nf, 10.0 * $log10(p_low / BINS), 10.0 * $log10(p_high / BINS), slope);
            if (slope < SLOPE_TARGET - SLOPE_TOL || slope > SLOPE_TARGET + SLOPE_TOL)
                fail($sformatf("noise slope %.1f dB/decade", slope));
        end
    endtask

    // Mode changes without a reset, as the pump trim makes them
    task automatic mode_switch_test();
        int c;

        set_word(24.6);
        first_order = 1'b0;
        reset_and_start();
        repeat (1000) @(negedge clk);

        for (int phase = 0; phase < 2; phase++) begin
            first_order = (phase == 0);
            for (int n = 0; n < 2000; n++) begin
                @(negedge clk);
                c = int'(p) - (int'(n_int) - 16);
                if (p < 4 || p > 12)
                    fail($sformatf("p = %0d after a mode change", p));
                // two synchroniser flops, then two cycles of pending stage 3 carries
                if (n >= 4 && first_order && (c < 0 || c > 1))
                    fail($sformatf("c = %0d in first-order mode", c));
                if (!first_order && (c < -3 || c > 4))
                    fail($sformatf("c = %0d after leaving first-order mode", c));
            end
        end
        $display("mode change tests done");
    endtask

    // Reset with the clock stopped and mid-cycle with the clock running
    task automatic reset_tests();
        set_word(23.7);
        first_order = 1'b0;
        reset_and_start();
        repeat (100) @(negedge clk);

        // clock stopped low, reset asserted between edges
        while (p == 0) @(negedge clk);
        clk_en = 1'b0;
        #20;
        rst_n = 1'b0;
        #0.01;
        if (p !== 4'd0)
            fail($sformatf("p = %b after reset with the clock stopped", p));
        #1000;
        if (p !== 4'd0)
            fail("p left 0 with the clock stopped");

        // release with the clock stopped, then two edges before p moves
        rst_n = 1'b1;
        #20;
        clk_en = 1'b1;
        repeat (2) begin
            @(posedge clk);
            #1;
            if (p !== 4'd0)
                fail("p moved before the reset release reached it");
        end
        repeat (3) @(posedge clk);
        #1;
        if (p < 4 || p > 12)
            fail($sformatf("p = %0d after release", p));

        // clock running, reset asserted 2 ns after an edge
        repeat (50) @(posedge clk);
        while (p == 0) @(posedge clk);
        #2;
        rst_n = 1'b0;
        #0.01;
        if (p !== 4'd0)
            fail("p not 0 at once after reset with the clock running");
        repeat (5) @(posedge clk);
        #1;
        if (p !== 4'd0)
            fail("p left 0 while reset held");
        rst_n = 1'b1;
        $display("reset tests done");
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // power-up with reset asserted before any clock edge
        #0.5;
        rst_n = 1'b0;
        #0.5;
        if (p !== 4'd0)
            fail($sformatf("p = %b at power-up before any clock edge", p));
        rst_n = 1'b1;

        run_word(23.4, 1'b0, 1'b1);
        run_word(23.7, 1'b0, 1'b1);
        run_word(24.6, 1'b0, 1'b1);
        run_word(24.01, 1'b0, 1'b1);
        run_word(23.7, 1'b1, 1'b0);
        run_word(24.01, 1'b1, 1'b0);
        mode_switch_test();
        reset_tests();

        $display("failures = %0d", failures);
        if (failures == 0) begin
            $display("PASS");
            $finish;
        end else begin
            $display("FAIL");
            $fatal(1, "mash111 bench failed");
        end
    end

endmodule
