// Lonsac control: registers, sequencer, band search, pump trim and lock detect on ref_clk, with the
// MASH, a free-running Gray counter and the trim's phase pattern on div_clk.
// The div_clk domain has no clock while the VCO is off, so its reset is asserted asynchronously and
// forces p = 0 at once. The Gray counter reaches ref_clk through two flops, the trim pattern goes out
// and back as toggles through two flops, and the MASH word only changes while the MASH is in reset.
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

    logic        search_start, search_run, search_done, search_fast;
    logic [3:0]  search_band;
    logic [2:0]  search_error;
    logic        trim_start, trim_run, trim_done, trim_fast;
    logic [5:0]  trim_code;
    logic [2:0]  trim_error;
    logic        lock_seen, lock_lost, lock_clear;
    logic        mash_run, first_order;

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
    logic step_request, step_down, step_done_div;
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
        .rail_event((vt_low_sync[1] || vt_high_sync[1]) && locked),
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
        .done(search_done),
        .error(search_error)
    );

    pump_trim u_pump_trim (
        .clk(ref_clk),
        .rst_n(rst_n),
        .start(trim_start),
        .run(trim_run),
        .target(trim_target),
        .band_fast(trim_fast),
        .late(late_sample),
        .step_done(step_done_sync[1]),
        .step_request(step_request),
        .step_down(step_down),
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
        .search_start(search_start),
        .search_run(search_run),
        .search_done(search_done),
        .search_band(search_band),
        .search_fast(search_fast),
        .search_error(search_error),
        .trim_start(trim_start),
        .trim_run(trim_run),
        .trim_fast(trim_fast),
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

    // The trim runs on the word rounded to eighths, so the first-order dither repeats within the
    // trim's eight-cycle window. Both words hold still while the MASH runs, and only the select
    // crosses over, through two flops.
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

    // Trim pattern, +1 on four divide cycles and then -1 on four, or the other way round.
    // The request toggles in the ref_clk domain and the answer toggles back when the pattern ends.
    logic [2:0] request_sync;
    logic [2:0] pattern_count;
    logic       pattern_on, pattern_down;
    logic [4:0] p_sum;

    always_ff @(posedge div_clk or negedge run_n) begin
        if (!run_n) begin
            request_sync  <= '0;
            pattern_count <= '0;
            pattern_on    <= 1'b0;
            pattern_down  <= 1'b0;
            step_done_div <= 1'b0;
        end else begin
            request_sync <= {request_sync[1:0], step_request};
            if (request_sync[2] != request_sync[1] && !pattern_on) begin
                pattern_on    <= 1'b1;
                pattern_down  <= step_down;
                pattern_count <= '0;
            end else if (pattern_on) begin
                pattern_count <= pattern_count + 3'd1;
                if (pattern_count == 3'd7) begin
                    pattern_on    <= 1'b0;
                    step_done_div <= ~step_done_div;
                end
            end
        end
    end

    always_comb begin
        if (!pattern_on)
            p_sum = {1'b0, p_mash};
        else if ((pattern_count < 3'd4) != pattern_down)
            p_sum = {1'b0, p_mash} + 5'd1;
        else
            p_sum = {1'b0, p_mash} - 5'd1;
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
