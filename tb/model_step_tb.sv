// Step mode against lonsac_ctrl: the modulus the model's divider applies in each division cycle must
// be the one lonsac_ctrl presents for that cycle from the same word, compared edge by edge
`timescale 1ns / 1fs

module model_step_tb;

    localparam int COMPARED = 250;
    // cycles counted on both sides from their MASH's first running edge
    localparam int FIRST_COMPARED = 2;

    `include "model_harness.svh"

    localparam logic [7:0] CTRL = 8'h00, NF = 8'h04;
    // enable, fractional, manual band and code: the sequencer goes from START to ACQUIRE
    localparam logic [31:0] RUN_MANUAL = 32'hF;

    int failures = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL at %0.3f us: %s", $realtime / 1e3, what);
    endtask

    // per div edge, from each MASH's first running edge: the model's count for the cycle that
    // starts there and the modulus lonsac_ctrl presents for it (p after the edge before). Cycles in
    // which lonsac_ctrl's release sweep may have added one to p are marked, on either side of the
    // edge, and not compared.
    int  model_moduli [$];
    int  rtl_moduli [$];
    bit  rtl_swept [$];
    real boundary_before;
    bit  model_running = 1'b0, rtl_running = 1'b0, swept_before = 1'b0;

    always @(posedge div_clk) begin
        real boundary_now;
        boundary_now = dut.u_divider.boundary;
        if (model_running)
            model_moduli.push_back($rtoi(boundary_now - boundary_before + 0.5));
        else if (dut.u_step_mash.run_n) begin
            model_running = 1'b1;
            model_moduli.push_back(-1);
        end
        boundary_before = boundary_now;

        if (rtl_running || dut.u_ctrl.u_mash.run_n) begin
            rtl_running = 1'b1;
            rtl_moduli.push_back(16 + int'(dut.u_ctrl.p));
            rtl_swept.push_back(swept_before || dut.u_ctrl.align_sync != 2'b00);
            if (!dut.u_ctrl.mash_run || dut.u_ctrl.first_order)
                fail("lonsac_ctrl's MASH left its second-order run");
        end
        swept_before = dut.u_ctrl.align_sync != 2'b00;
    end

    initial begin
        real nf;
        int  n_int, distinct, swept;
        if (!$value$plusargs("nf=%f", nf))
            $fatal(1, "model_step_tb: +nf missing");
        n_int = $rtoi(nf);

        repeat (4) @(posedge ref_clk);
        rst_n = 1'b1;
        apb_write(NF, {7'd0, 5'(n_int), 20'($rtoi((nf - n_int) * 1048576.0 + 0.5))});
        apb_write(CTRL, RUN_MANUAL);

        // both sequences long enough, bounded by reference cycles
        for (int cycle = 0; cycle < 2000 && rtl_moduli.size() < FIRST_COMPARED + COMPARED; cycle++)
            @(posedge ref_clk);
        if (rtl_moduli.size() < FIRST_COMPARED + COMPARED || model_moduli.size() < FIRST_COMPARED + COMPARED)
            fail($sformatf("only %0d edges of lonsac_ctrl's MASH and %0d of the model's",
                           rtl_moduli.size(), model_moduli.size()));
        else begin
            // The RTL comes out of reset with p = 0 and the step mode from the loop bench's
            // preset, so the first two cycles differ by design.
            for (int k = 0; k < FIRST_COMPARED; k++)
                if (rtl_moduli[k] != 16 && !(rtl_swept[k] && rtl_moduli[k] == 17))
                    fail($sformatf("lonsac_ctrl's cycle %0d has modulus %0d, not its reset 16", k, rtl_moduli[k]));
            if (model_moduli[1] != n_int)
                fail($sformatf("the model's cycle 1 has modulus %0d, not its preset %0d", model_moduli[1], n_int));
            distinct = 0;
            swept    = 0;
            for (int k = FIRST_COMPARED; k < FIRST_COMPARED + COMPARED; k++) begin
                if (rtl_swept[k]) begin
                    swept++;
                    continue;
                end
                if (model_moduli[k] != rtl_moduli[k])
                    fail($sformatf("cycle %0d: model modulus %0d, lonsac_ctrl %0d", k, model_moduli[k],
                                   rtl_moduli[k]));
                if (rtl_moduli[k] != rtl_moduli[FIRST_COMPARED])
                    distinct++;
            end
            // a constant sequence would hide a latency error, and a sweep that never ends all of it
            if (distinct == 0)
                fail("the compared moduli never change");
            if (swept > COMPARED / 2)
                fail($sformatf("%0d of %0d cycles under the release sweep", swept, COMPARED));
            $display("swept = %0d", swept);
            $display("compared = %0d", COMPARED);
        end
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
