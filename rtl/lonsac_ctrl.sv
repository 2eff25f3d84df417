// Lonsac control: registers, sequencer, band search, pump trim and lock detect on ref_clk, with the
// MASH, a free-running Gray counter, the release sweep and the trim's phase pattern on div_clk.
// The div_clk domain has no clock while the VCO is off, so its reset is asserted asynchronously and
// forces p = 0 at once. The Gray counter reaches ref_clk through two flops, the trim pattern goes out
// and back as toggles through two flops, the sweep and trim mode cross through two flops, and the
// MASH word only changes while the MASH is in reset.
// `late` and `wide` settle after the PFD's sample a little past the rising ref edge, so they are
// taken on the falling edge. Every control that leaves the block or enters the div_clk domain comes
// straight from a flop.

module lonsac_ctrl (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        div_clk,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic        late,
    input  logic        wide,
    input  logic        vt_low,
    input  logic        vt_high,

    output logic        en,
    output logic        hold,
    output logic [3:0]  band,
    output logic [5:0]  icp,
    output logic [3:0]  p,
    output logic        locked
);

    // ref_clk domain ---------------------------------------------------------------------------

    logic        enable, band_manual, icp_manual, recalibrate;
    logic [3:0]  band_code;
    logic [5:0]  icp_code;
    logic [24:0] word;
    logic [7:0]  trim_target;
    logic [3:0]  state;
    logic [2:0]  error;
    logic        cal_done;

    logic        search_start, search_run, search_done, search_fast, search_close;
    logic [3:0]  search_band;
    logic [2:0]  search_error;
    logic        trim_start, trim_run, trim_done;
    logic [5:0]  trim_code;
    logic [2:0]  trim_error;
    logic        lock_seen, lock_lost, lock_clear;
    logic        mash_run, first_order, align;

    // flags from the PFD
    logic late_sample, wide_sample;

    always_ff @(negedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            late_sample <= 1'b0;
            wide_sample <= 1'b0;
        end else begin
            late_sample <= late;
            wide_sample <= wide;
        end
    end

    // window comparators
    logic [1:0] vt_low_sync, vt_high_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            vt_low_sync  <= '0;
            vt_high_sync <= '0;
        end else begin
            vt_low_sync  <= {vt_low_sync[0], vt_low};
            vt_high_sync <= {vt_high_sync[0], vt_high};
        end
    end

    // A window comparator must read set for 64 cycles in a row in lock before vtune counts as near a
    // rail, because a phase hit swings the pump node to a rail for a few cycles.
    logic       rail_now;
    logic [5:0] rail_count;

    assign rail_now = (vt_low_sync[1] || vt_high_sync[1]) && locked;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            rail_count <= '0;
        else if (!rail_now)
            rail_count <= '0;
        else if (rail_count != 6'd63)
            rail_count <= rail_count + 6'd1;
    end

    // Gray count from the div_clk domain
    logic [11:0] gray_div, gray_meta, gray_ref, count_ref;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_ref  <= '0;
        end else begin
            gray_meta <= gray_div;
            gray_ref  <= gray_meta;
        end
    end

    always_comb begin
        for (int i = 0; i < 12; i++)
            count_ref[i] = ^(gray_ref >> i);
    end

    // trim pattern answer
    logic step_request, step_up, step_done_div;
    logic [1:0] step_done_sync;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            step_done_sync <= '0;
        else
            step_done_sync <= {step_done_sync[0], step_done_div};
    end

    regs u_regs (
        .clk(ref_clk),
        .rst_n(rst_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .state(state),
        .error(error),
        .cal_done(cal_done),
        .locked(locked),
        .lost_event(lock_lost && locked),
        .slip_event(wide_sample && locked),
        .rail_event(rail_count == 6'd63 && rail_now),
        .band_in_use(band),
        .icp_in_use(icp),
        .enable(enable),
        .band_manual(band_manual),
        .icp_manual(icp_manual),
        .band_code(band_code),
        .icp_code(icp_code),
        .word(word),
        .trim_target(trim_target),
        .recalibrate(recalibrate)
    );

    // The word in use is taken when the MASH is in reset, so the div_clk domain never sees it move.
    logic [24:0] word_in_use;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n)
            word_in_use <= {5'd24, 20'd0};
        else if (!mash_run)
            word_in_use <= word;
    end

    band_search u_band_search (
        .clk(ref_clk),
        .rst_n(rst_n),
        .start(search_start),
        .run(search_run),
        .word(word_in_use),
        .div_count(count_ref),
        .band(search_band),
        .band_fast(search_fast),
        .band_close(search_close),
        .done(search_done),
        .error(search_error)
    );

    pump_trim u_pump_trim (
        .clk(ref_clk),
        .rst_n(rst_n),
        .start(trim_start),
        .run(trim_run),
        .target(trim_target),
        .check_only(icp_manual),
        .manual_code(icp_code),
        .late(late_sample),
        .wide(wide_sample),
        .step_done(step_done_sync[1]),
        .step_request(step_request),
        .step_up(step_up),
        .code(trim_code),
        .done(trim_done),
        .error(trim_error)
    );

    lock_detect u_lock_detect (
        .clk(ref_clk),
        .rst_n(rst_n),
        .clear(lock_clear),
        .wide(wide_sample),
        .in_window(!vt_low_sync[1] && !vt_high_sync[1]),
        .locked(lock_seen),
        .lost(lock_lost)
    );

    sequencer u_sequencer (
        .clk(ref_clk),
        .rst_n(rst_n),
        .enable(enable),
        .recalibrate(recalibrate),
        .band_manual(band_manual),
        .icp_manual(icp_manual),
        .band_code(band_code),
        .icp_code(icp_code),
        .vt_low(vt_low_sync[1]),
        .vt_high(vt_high_sync[1]),
        .late(late_sample),
        .search_start(search_start),
        .search_run(search_run),
        .search_done(search_done),
        .search_band(search_band),
        .search_fast(search_fast),
        .search_close(search_close),
        .search_error(search_error),
        .trim_start(trim_start),
        .trim_run(trim_run),
        .trim_done(trim_done),
        .trim_code(trim_code),
        .trim_error(trim_error),
        .lock_seen(lock_seen),
        .lock_lost(lock_lost),
        .lock_clear(lock_clear),
        .en(en),
        .hold(hold),
        .mash_run(mash_run),
        .first_order(first_order),
        .align(align),
        .band(band),
        .icp(icp),
        .state(state),
        .error(error),
        .cal_done(cal_done),
        .locked(locked)
    );

    // div_clk domain ---------------------------------------------------------------------------

    // Resets, asserted at once and released through two flops. mash_run is a flop cleared by rst_n,
    // so it serves as the MASH reset with no gate in between.
    logic       mash_rst_n;
    logic [1:0] count_reset_sync, run_reset_sync;
    logic       count_run_n, run_n;

    assign mash_rst_n = mash_run;

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n)
            count_reset_sync <= '0;
        else
            count_reset_sync <= {count_reset_sync[0], 1'b1};
    end

    assign count_run_n = count_reset_sync[1];

    always_ff @(posedge div_clk or negedge mash_rst_n) begin
        if (!mash_rst_n)
            run_reset_sync <= '0;
        else
            run_reset_sync <= {run_reset_sync[0], 1'b1};
    end

    assign run_n = run_reset_sync[1];

    // free-running Gray counter
    logic [11:0] count_div;

    always_ff @(posedge div_clk or negedge count_run_n) begin
        if (!count_run_n) begin
            count_div <= '0;
            gray_div  <= '0;
        end else begin
            count_div <= count_div + 12'd1;
            gray_div  <= (count_div + 12'd1) ^ ((count_div + 12'd1) >> 1);
        end
    end

    // The trim runs on the word rounded to eighths, so the first-order dither repeats within eight
    // cycles and the trim's counts meet its nearest level soon. Both words hold still while the MASH
    // runs, and only the select crosses over, through two flops.
    logic [24:0] word_trim, word_mash;
    logic [1:0]  trim_sync;

    assign word_trim = (word_in_use + 25'h10000) & 25'h1FE0000;

    always_ff @(posedge div_clk or negedge mash_rst_n) begin
        if (!mash_rst_n)
            trim_sync <= '0;
        else
            trim_sync <= {trim_sync[0], first_order};
    end

    assign word_mash = trim_sync[1] ? word_trim : word_in_use;

    // MASH
    logic [3:0] p_mash;

    mash111 u_mash (
        .clk(div_clk),
        .rst_n(mash_rst_n),
        .n_int(word_mash[24:20]),
        .frac(word_mash[19:0]),
        .first_order(first_order),
        .p(p_mash)
    );

    // The release sweep, one VCO cycle more on every divide cycle while align is set. A whole trim
    // word has no first-order dither, and the trim's upward step would then read its return only
    // once the loop overshoots the lock point, because the settled lag sits above the late
    // threshold. One VCO cycle more and one fewer on alternate divide cycles gives such a word a
    // dither of one VCO period, as wide as the other words have.
    logic [1:0] align_sync;
    logic       whole_trim, alternate;

    assign whole_trim = trim_sync[1] && word_trim[19:0] == 20'd0;

    always_ff @(posedge div_clk or negedge run_n) begin
        if (!run_n) begin
            align_sync <= '0;
            alternate  <= 1'b0;
        end else begin
            align_sync <= {align_sync[0], align};
            alternate  <= whole_trim && !alternate;
        end
    end

    // Trim pattern, one VCO cycle more (step_up) or fewer on four divide cycles. The request toggles
    // in the ref_clk domain and the answer toggles back when the pattern ends.
    logic [2:0] request_sync;
    logic [1:0] pattern_count;
    logic       pattern_on, pattern_up;
    logic [2:0] p_offset;
    logic [4:0] p_sum;

    always_ff @(posedge div_clk or negedge run_n) begin
        if (!run_n) begin
            request_sync  <= '0;
            pattern_count <= '0;
            pattern_on    <= 1'b0;
            pattern_up    <= 1'b0;
            step_done_div <= 1'b0;
        end else begin
            request_sync <= {request_sync[1:0], step_request};
            if (request_sync[2] != request_sync[1] && !pattern_on) begin
                pattern_on    <= 1'b1;
                pattern_up    <= step_up;
                pattern_count <= '0;
            end else if (pattern_on) begin
                pattern_count <= pattern_count + 2'd1;
                if (pattern_count == 2'd3) begin
                    pattern_on    <= 1'b0;
                    step_done_div <= ~step_done_div;
                end
            end
        end
    end

    // The offsets come from flops and add up before they meet the MASH's output, so p sees one adder.
    always_comb begin
        if (align_sync[1])
            p_offset = 3'sd1;
        else
            p_offset = (whole_trim ? (alternate ? 3'sd1 : -3'sd1) : 3'sd0)
                       + (pattern_on ? (pattern_up ? 3'sd1 : -3'sd1) : 3'sd0);
        p_sum = {1'b0, p_mash} + {{2{p_offset[2]}}, p_offset};
    end

    // the pattern saturates with the MASH's range rather than wrapping
    always_ff @(posedge div_clk or negedge run_n) begin
        if (!run_n)
            p <= '0;
        else if (p_sum[4])
            p <= (p_mash[3]) ? 4'd15 : 4'd0;
        else
            p <= p_sum[3:0];
    end

endmodule
