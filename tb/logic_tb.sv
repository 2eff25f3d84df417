// Self-checking bench of lonsac_ctrl around the loop model, one case a run (+case=NAME)
`timescale 1ns / 1fs

module logic_tb;

    `include "model_harness.svh"

    localparam logic [7:0] CTRL = 8'h00, NF = 8'h04, BAND = 8'h08, ICP = 8'h0C,
                           STATUS = 8'h10;
    localparam int ENABLE = 1, FRAC_EN = 2, BAND_MANUAL = 4, ICP_MANUAL = 8, START = 16;
    localparam int PARKED = 9, LOCKED_STATE = 7, STEP_STATE = 4, SEARCH_STATE = 2, TRIM_STATE = 5,
                   START_STATE = 1;
    localparam int LOST = 1 << 1, SLIPPED = 1 << 12, NEAR_RAIL = 1 << 13;

    // the pump trim's check of a slow code: two settles, two patterns and the longest waits
    localparam real CHECK_NS = (24 + 8 + 127 + 16 + 8 + 127) * 10.0;

    int    failures = 0;
    int    cal_error_flagged = 0;
    string case_name;
    real   enabled_ns, lock_ns, error_ns;

    task automatic fail(input string what);
        failures++;
        $display("FAIL %s at %0.3f us: %s", case_name, $realtime / 1e3, what);
    endtask

    // APB
    task automatic apb_read(input logic [7:0] address, output logic [31:0] data);
        @(negedge ref_clk);
        psel = 1'b1; pwrite = 1'b0; paddr = address;
        @(negedge ref_clk);
        penable = 1'b1;
        @(posedge ref_clk);
        data = prdata;
        @(negedge ref_clk);
        psel = 1'b0; penable = 1'b0;
    endtask

    function automatic logic [31:0] word(input real nf);
        int n_int;
        n_int = $rtoi(nf);
        return {7'd0, 5'(n_int), 20'($rtoi((nf - n_int) * 1048576.0 + 0.5))};
    endfunction

    // states seen since the last clear
    logic [15:0] visited = '0;
    always @(posedge ref_clk)
        visited[dut.u_ctrl.u_sequencer.state] = 1'b1;

    // lock history
    int locked_rises = 0;
    always @(posedge locked) begin
        locked_rises++;
        lock_ns = $realtime;
    end

    task automatic wait_cycles(input int cycles);
        repeat (cycles) @(posedge ref_clk);
    endtask

    // waits for the parked or locked state, bounded by a cycle count
    task automatic settle(input int limit, output int state);
        logic [31:0] status;
        for (int i = 0; i < limit; i++) begin
            @(posedge ref_clk);
            state = dut.u_ctrl.u_sequencer.state;
            if (state == PARKED || state == LOCKED_STATE)
                break;
        end
        apb_read(STATUS, status);
        state = status[11:8];
    endtask

    // Mean VCO frequency over a window against the word, with lock held throughout
    task automatic check_frequency(input real nf, input int cycles);
        real start_phase, start_ns, ratio;
        int  rises;
        start_phase = dut.phase_cycles;
        start_ns    = $realtime;
        rises       = locked_rises;
        wait_cycles(cycles);
        ratio = (dut.phase_cycles - start_phase) / (($realtime - start_ns) * 1e-9)
                / lonsac_params::get("f_ref");
        $display("%s: mean N = %.5f against %.5f", case_name, ratio, nf);
        if (ratio < nf * (1.0 - 1e-3) || ratio > nf * (1.0 + 1e-3))
            fail($sformatf("mean division %.5f, word %.5f", ratio, nf));
        if (!locked || locked_rises != rises)
            fail("lock not held over the frequency window");
    endtask

    task automatic expect_lock(input real nf);
        int          state;
        logic [31:0] status, band_read, icp_read;
        settle(4000, state);
        apb_read(STATUS, status);
        apb_read(BAND, band_read);
        apb_read(ICP, icp_read);
        $display("%s: state %0d error %0d band %0d icp %0d", case_name, state, status[6:4],
                 band_read[3:0], icp_read[5:0]);
        if (state != LOCKED_STATE || !status[0] || !status[2] || status[6:4] != 0) begin
            fail($sformatf("no lock: state %0d, status 0x%03h", state, status[11:0]));
            return;
        end
        $display("%s: lock_time_us = %.3f", case_name, (lock_ns - enabled_ns) / 1e3);
        $display("%s: lock_point band %0d icp %0d vtune %.4f nf %.6f", case_name, band_read[3:0],
                 icp_read[5:0], vtune_v, nf);
        if (lock_ns - enabled_ns > 30e3)
            fail("lock later than 30 us from enable");
        check_frequency(nf, 500);
        apb_read(STATUS, status);
        if (status[1])
            fail("lost is set");
        if (status[12])
            fail("slipped is set in a clean lock");
        // a lock near the window edge may set it, as it should
        if (status[13] && !$test$plusargs("edge"))
            fail("vtune_near_rail is set in a clean lock");
    endtask

    task automatic wait_state(input int wanted, input int limit);
        for (int i = 0; i < limit; i++) begin
            @(posedge ref_clk);
            if (dut.u_ctrl.u_sequencer.state == wanted)
                return;
        end
        fail($sformatf("state %0d never reached", wanted));
    endtask

    task automatic expect_error(input int code);
        int          state;
        logic [31:0] status;
        int          rises;
        rises = locked_rises;
        settle(6000, state);
        error_ns = $realtime;
        apb_read(STATUS, status);
        $display("%s: state %0d error %0d hold %0d at %.3f us from enable", case_name, state, status[6:4],
                 hold, ($realtime - enabled_ns) / 1e3);
        if (state != PARKED || status[6:4] != code[2:0] || !hold)
            fail($sformatf("wanted error %0d parked with hold, read state %0d error %0d hold %0d",
                           code, state, status[6:4], hold));
        else
            cal_error_flagged++;
        // parked for good
        wait_cycles(200);
        if (dut.u_ctrl.u_sequencer.state != PARKED || !hold)
            fail("left the parked state");
    endtask

    // the trim target stays at its reset value, as the bring-up code leaves it
    task automatic start(input real nf, input bit fractional, input int extra);
        apb_write(NF, word(nf));
        enabled_ns = $realtime;
        apb_write(CTRL, ENABLE | (fractional ? FRAC_EN : 0) | extra);
    endtask

    initial begin
        real nf;
        int  manual_band, state;

        if (!$value$plusargs("case=%s", case_name))
            $fatal(1, "no +case=NAME");
        if (!$value$plusargs("nf=%f", nf))
            nf = 23.7;

        #50 rst_n = 1'b1;
        wait_cycles(4);

        case (case_name)
            // lock from enable at a word; also the band step case, whose curves come with it
            "lock", "band_step": begin
                int          want_band;
                logic [31:0] band_read;
                start(nf, 1'b1, 0);
                expect_lock(nf);
                if (case_name == "band_step" && !visited[STEP_STATE])
                    fail("no band step was taken");
                if ($value$plusargs("want_band=%d", want_band)) begin
                    apb_read(BAND, band_read);
                    if (band_read[3:0] != 4'(want_band))
                        fail($sformatf("locked in band %0d, wanted %0d", band_read[3:0], want_band));
                end
            end

            // a new word during the search or the trim, or disable and enable during the search:
            // the calibration starts again and locks at the word now written
            "search_word", "trim_word", "search_toggle": begin
                real second;
                int  delay;
                if (!$value$plusargs("nf2=%f", second))
                    second = nf;
                if (!$value$plusargs("delay=%d", delay))
                    delay = 300;
                start(nf, 1'b1, 0);
                wait_state(case_name == "trim_word" ? TRIM_STATE : SEARCH_STATE, 4000);
                wait_cycles(delay);
                visited = '0;
                enabled_ns = $realtime;
                if (case_name == "search_toggle") begin
                    apb_write(CTRL, 0);
                    wait_cycles(20);
                    enabled_ns = $realtime;
                    apb_write(CTRL, ENABLE | FRAC_EN);
                end else
                    apb_write(NF, word(second));
                expect_lock(second);
                if (!visited[SEARCH_STATE])
                    fail("no band search after the change");
            end

            // one cycle slip in lock: the modulus forced to 16 for three divide cycles, as a reset
            // glitch on the modulator would
            "single_slip": begin
                logic [31:0] status;
                start(nf, 1'b1, 0);
                expect_lock(nf);
                apb_write(STATUS, LOST | SLIPPED | NEAR_RAIL);
                @(posedge div_clk);
                force dut.p = 4'd0;
                repeat (3) @(posedge div_clk);
                release dut.p;
                wait_cycles(300);
                apb_read(STATUS, status);
                $display("%s: status after the slip 0x%04h", case_name, status[15:0]);
                if (!status[12])
                    fail("slipped not set after a cycle slip");
                apb_write(STATUS, SLIPPED);
                apb_read(STATUS, status);
                if (status[12])
                    fail("slipped not cleared by writing 1");
                wait_cycles(2000);
                if (!locked)
                    fail("not locked again after the slip");
            end

            // The band drifts down at 40 MHz in 100 us after lock, as a fixed band does over
            // temperature, until lock is lost or for 200 us, so that the widest band reaches the
            // rail too. vtune_near_rail must be set before lock is lost.
            "drift": begin
                logic [31:0] status;
                real         rail_ns, lost_ns, drift_start_ns, shift_hz;
                real         curve [64];
                int          drift_band;
                start(nf, 1'b1, 0);
                expect_lock(nf);
                apb_write(STATUS, LOST | SLIPPED | NEAR_RAIL);
                drift_band     = band;
                drift_start_ns = $realtime;
                rail_ns        = -1.0;
                lost_ns        = -1.0;
                for (int k = 0; k < dut.u_vco.points; k++)
                    curve[k] = dut.u_vco.curve_hz[drift_band][k];
                while ($realtime - drift_start_ns < 200e3 && lost_ns < 0.0) begin
                    shift_hz = 40e6 * ($realtime - drift_start_ns) / 100e3;
                    for (int k = 0; k < dut.u_vco.points; k++)
                        dut.u_vco.curve_hz[drift_band][k] = curve[k] - shift_hz;
                    apb_read(STATUS, status);
                    if (status[13] && rail_ns < 0.0)
                        rail_ns = $realtime;
                    if (!locked)
                        lost_ns = $realtime;
                end
                $display("%s: vtune_near_rail at %.2f us, lock lost at %.2f us, drift %.1f MHz, vtune %.3f",
                         case_name, (rail_ns - drift_start_ns) / 1e3, (lost_ns - drift_start_ns) / 1e3,
                         shift_hz / 1e6, vtune_v);
                if (rail_ns < 0.0)
                    fail("vtune_near_rail never set");
                else if (lost_ns >= 0.0 && lost_ns <= rail_ns)
                    fail("lock lost before vtune_near_rail was set");
            end

            // The same word and control written again while locked, and in integer mode a new
            // fraction alone: neither changes the word in use, so lock stays.
            "same_word", "integer_frac": begin
                logic [31:0] status;
                int          rises;
                bit          fractional;
                fractional = case_name == "same_word";
                start(nf, fractional, 0);
                expect_lock(fractional ? nf : $floor(nf));
                apb_write(STATUS, LOST | SLIPPED | NEAR_RAIL);
                visited = '0;
                rises   = locked_rises;
                if (fractional) begin
                    apb_write(NF, word(nf));
                    apb_write(CTRL, ENABLE | FRAC_EN);
                end else
                    apb_write(NF, word($floor(nf) + 0.37));
                wait_cycles(400);
                apb_read(STATUS, status);
                $display("%s: status after the rewrite 0x%04h", case_name, status[15:0]);
                if (!locked || locked_rises != rises || visited[START_STATE])
                    fail("the rewrite of the same word left lock");
                check_frequency(fractional ? nf : $floor(nf), 300);
            end

            // start while locked recalibrates at the same word
            "start_bit": begin
                start(nf, 1'b1, 0);
                expect_lock(nf);
                visited = '0;
                enabled_ns = $realtime;
                apb_write(CTRL, ENABLE | FRAC_EN | START);
                wait_cycles(4);
                if (locked)
                    fail("still locked after start");
                expect_lock(nf);
                if (!visited[SEARCH_STATE])
                    fail("no band search after start");
            end

            // two new words 50 cycles apart during the trim: the calibration locks at the second
            "trim_twice": begin
                real second, third;
                int  delay;
                if (!$value$plusargs("nf2=%f", second) || !$value$plusargs("nf3=%f", third))
                    $fatal(1, "trim_twice needs +nf2 and +nf3");
                if (!$value$plusargs("delay=%d", delay))
                    delay = 300;
                start(nf, 1'b1, 0);
                wait_state(TRIM_STATE, 4000);
                wait_cycles(delay);
                apb_write(NF, word(second));
                wait_cycles(50);
                visited = '0;
                enabled_ns = $realtime;
                apb_write(NF, word(third));
                expect_lock(third);
                if (!visited[SEARCH_STATE])
                    fail("no band search after the second word");
            end

            // Manual band and code at those the calibration chose (or the code given), so the loop
            // must lock as it did.
            "manual": begin
                logic [31:0] band_read, icp_read;
                int          manual_code;
                start(nf, 1'b1, 0);
                expect_lock(nf);
                apb_read(BAND, band_read);
                apb_read(ICP, icp_read);
                if ($value$plusargs("icp=%d", manual_code))
                    icp_read = manual_code;
                apb_write(CTRL, 0);
                wait_cycles(20);
                apb_write(BAND, band_read);
                apb_write(ICP, icp_read);
                visited = '0;
                enabled_ns = $realtime;
                apb_write(CTRL, ENABLE | FRAC_EN | BAND_MANUAL | ICP_MANUAL);
                expect_lock(nf);
                apb_read(BAND, band_read);
                apb_read(ICP, icp_read);
                if (visited[SEARCH_STATE])
                    fail("a band search in manual mode");
            end

            // A pump that gives no current: the calibration must end in error 3 and never in lock,
            // by the lock time plus the check, which runs where a working loop goes on to lock.
            "dead_pump": begin
                start(nf, 1'b1, 0);
                expect_error(3);
                if (locked_rises != 0)
                    fail($sformatf("locked rose %0d times with a dead pump", locked_rises));
                if (error_ns - enabled_ns > 30e3 + CHECK_NS)
                    fail($sformatf("error %.3f us after enable", (error_ns - enabled_ns) / 1e3));
            end

            // The div edge 3.3 ns early once in lock, no slip: the pump node may rail for a few
            // cycles, which must not set vtune_near_rail. The cycles at a rail are printed.
            "phase_hit": begin
                logic [31:0] status;
                int          rail_cycles;
                real         lowest;
                start(nf, 1'b1, 0);
                expect_lock(nf);
                apb_write(STATUS, LOST | SLIPPED | NEAR_RAIL);
                @(posedge div_clk);
                #1;
                dut.u_divider.boundary = dut.u_divider.boundary - 3.3e-9 * freq_hz;
                rail_cycles = 0;
                lowest      = lonsac_params::get("vdd");
                for (int i = 0; i < 400; i++) begin
                    @(posedge ref_clk);
                    if (vt_low || vt_high)
                        rail_cycles++;
                    if (dut.v_in < lowest)
                        lowest = dut.v_in;
                end
                apb_read(STATUS, status);
                $display("%s: %0d cycles at a rail, pump node down to %.3f V, status 0x%04h", case_name,
                         rail_cycles, lowest, status[15:0]);
                if (status[13])
                    fail("vtune_near_rail set by a phase hit");
                wait_cycles(1000);
                if (!locked)
                    fail("not locked after the phase hit");
            end

            // frac written with frac_en clear: search and MASH both at the integer word
            "integer": begin
                start(nf, 1'b0, 0);
                expect_lock($floor(nf));
            end

            // a new word while locked recalibrates and locks there
            "new_word": begin
                real second;
                if (!$value$plusargs("nf2=%f", second))
                    second = 24.3;
                start(nf, 1'b1, 0);
                expect_lock(nf);
                visited = '0;
                enabled_ns = $realtime;
                apb_write(NF, word(second));
                wait_cycles(4);
                if (locked)
                    fail("still locked after the new word");
                expect_lock(second);
                if (!visited[2])
                    fail("no band search after the new word");
            end

            // a band the loop cannot pull to: it slips and must never read locked
            "slip": begin
                if (!$value$plusargs("band=%d", manual_band))
                    $fatal(1, "slip needs +band");
                apb_write(BAND, manual_band);
                start(nf, 1'b1, BAND_MANUAL);
                expect_error(3);
                cal_error_flagged--;
                if (locked_rises != 0)
                    fail($sformatf("locked rose %0d times on a slipping loop", locked_rises));
            end

            "no_bracket": begin
                start(nf, 1'b1, 0);
                expect_error(1);
            end

            "end_stop", "no_lock", "no_count", "rail": begin
                start(nf, 1'b1, 0);
                case (case_name)
                    "end_stop": expect_error(2);
                    "no_lock":  expect_error(3);
                    "no_count": expect_error(4);
                    default:    expect_error(5);
                endcase
            end

            default: $fatal(1, "unknown case %s", case_name);
        endcase

        $display("failures = %0d", failures);
        $display("cal_error_flagged = %0d", cal_error_flagged);
        $finish;
    end

    // states, for the log
    int last_state = -1;
    always @(posedge ref_clk)
        if (int'(dut.u_ctrl.u_sequencer.state) != last_state) begin
            last_state = dut.u_ctrl.u_sequencer.state;
            $display("%0.3f us: state %0d band %0d icp %0d vtune %.3f", $realtime / 1e3, last_state,
                     band, icp, vtune_v);
        end

    // band search decisions, with +verbose
    bit verbose = $test$plusargs("verbose");
    always @(posedge ref_clk)
        if (verbose && (dut.u_ctrl.u_band_search.phase == 3 || dut.u_ctrl.u_band_search.phase == 6))
            $display("search %0.3f us: band %0d measured %0.4f low %0.4f high %0.4f f %.4e vtune %.3f",
                     $realtime / 1e3, dut.u_ctrl.u_band_search.band,
                     dut.u_ctrl.u_band_search.measured / 1048576.0,
                     dut.u_ctrl.u_band_search.measured_low / 1048576.0,
                     dut.u_ctrl.u_band_search.measured_high / 1048576.0, freq_hz, vtune_v);


    // every cycle of the trim, with +trace
    bit trace = $test$plusargs("trace");
    always @(posedge ref_clk)
        if (trace && (dut.u_ctrl.u_sequencer.state == 3 || dut.u_ctrl.u_sequencer.state == 5 || dut.u_ctrl.u_sequencer.state == 10
                      || dut.u_ctrl.u_sequencer.state == 6))
            $display("cycle %0.2f us: phase %0d code %0d lag %.3f ns late %0d wide %0d p %0d vtune %.4f in %.3f zero %.3f i %.3g up %0d dn %0d",
                     $realtime / 1e3, dut.u_ctrl.u_pump_trim.phase, icp, lag_s * 1e9,
                     dut.u_ctrl.late_sample, dut.u_ctrl.wide_sample, p, vtune_v, dut.v_in, dut.v_zero, dut.current_a, dut.up, dut.dn);

    // trim decisions, with +verbose
    always @(posedge ref_clk)
        if (verbose && dut.u_ctrl.u_pump_trim.phase == 4)
            $display("trim %0.3f us: code %0d response %0d down %0d target %0d returned %0d", $realtime / 1e3,
                     dut.u_ctrl.u_pump_trim.code, dut.u_ctrl.u_pump_trim.response,
                     dut.u_ctrl.u_pump_trim.down_time, dut.u_ctrl.u_pump_trim.target,
                     dut.u_ctrl.u_pump_trim.returned);

endmodule
