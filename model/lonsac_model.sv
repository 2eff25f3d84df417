// Lonsac loop model: lonsac_ctrl unchanged around real-number PFD, pump, filter, VCO and divider.
// In step mode (+mode=step) the logic is bypassed: band, code and word come from plusargs, the loop
// starts from vtune0 with its first div edge lag0_s after the first reference edge, a MASH of its own
// and the output flop that lonsac_ctrl puts behind it start from their preset, and every reference
// cycle prints `cycle lag_s vtune_v phase`, the last the VCO's phase in cycles at the div edge.
`timescale 1ns / 1fs

module lonsac_model (
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    output logic        ref_clk,
    output logic        div_clk,
    output logic        en,
    output logic        hold,
    output logic [3:0]  band,
    output logic [5:0]  icp,
    output logic [3:0]  p,
    output logic        locked,
    output logic        late,
    output logic        wide,
    output logic        vt_low,
    output logic        vt_high,
    output real         vtune_v,
    output real         lag_s,        // last div edge against its nearest reference edge
    output real         freq_hz
);

    // step mode settings
    bit          step_mode;
    int          step_band, step_icp, step_cycles;
    real         step_nf, lag0_s, align_s, step_vtune0;
    logic        step_rst_n;
    logic [4:0]  step_n_int;
    logic [19:0] step_frac;

    // reference
    real period_ns, last_ref_ns;
    int  ref_count;

    initial begin
        string mode;
        step_mode = $value$plusargs("mode=%s", mode) && mode == "step";
        period_ns = 1e9 / lonsac_params::get("f_ref");
        align_s   = 0.0;
        step_rst_n = 1'b0;
        if (step_mode) begin
            if (!$value$plusargs("band=%d", step_band) || !$value$plusargs("icp=%d", step_icp)
                || !$value$plusargs("vtune0=%f", step_vtune0)
                || !$value$plusargs("lag0_s=%f", lag0_s) || !$value$plusargs("nf=%f", step_nf)
                || !$value$plusargs("cycles=%d", step_cycles))
                $fatal(1, "model: step mode needs +band +icp +vtune0 +lag0_s +nf +cycles");
            step_n_int = 5'($rtoi(step_nf));
            step_frac  = 20'($rtoi((step_nf - $rtoi(step_nf)) * 1048576.0 + 0.5));
            align_s    = period_ns * 1e-9 + lag0_s;
            step_rst_n = 1'b1;

            // preset state, as the loop bench's modulator starts
            u_step_mash.reset_sync = 2'b11;
            u_step_mash.order_sync = 2'b00;
            u_step_mash.acc1       = '0;
            u_step_mash.acc2       = '0;
            u_step_mash.acc3       = '0;
            u_step_mash.carry2_d   = 1'b0;
            u_step_mash.carry3_d   = 1'b0;
            u_step_mash.carry3_dd  = 1'b0;
            u_step_mash.p          = 4'(step_n_int - 5'd16);
            step_p                 = 4'(step_n_int - 5'd16);
        end
        ref_clk     = 1'b0;
        ref_count   = 0;
        last_ref_ns = 0.0;
        forever begin
            #(period_ns / 2.0);
            ref_clk = 1'b0;
            #(period_ns / 2.0);
            ref_clk     = 1'b1;
            ref_count   = ref_count + 1;
            last_ref_ns = $realtime;
        end
    end

    // logic
    logic       ctrl_en, ctrl_hold;
    logic [3:0] ctrl_band, ctrl_p, step_mash_p, step_p;
    logic [5:0] ctrl_icp;

    lonsac_ctrl u_ctrl (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .div_clk(div_clk),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .pready(pready),
        .pslverr(pslverr),
        .late(late),
        .wide(wide),
        .vt_low(vt_low),
        .vt_high(vt_high),
        .en(ctrl_en),
        .hold(ctrl_hold),
        .band(ctrl_band),
        .icp(ctrl_icp),
        .p(ctrl_p),
        .locked(locked)
    );

    mash111 u_step_mash (
        .clk(div_clk),
        .rst_n(step_rst_n),
        .n_int(step_n_int),
        .frac(step_frac),
        .first_order(1'b0),
        .p(step_mash_p)
    );

    // lonsac_ctrl registers p again after its MASH, so a modulus applies two div edges after the
    // MASH produced it
    always @(posedge div_clk)
        step_p <= step_mash_p;

    assign en   = step_mode ? 1'b1 : ctrl_en;
    assign hold = step_mode ? 1'b0 : ctrl_hold;
    assign band = step_mode ? 4'(step_band) : ctrl_band;
    assign icp  = step_mode ? 6'(step_icp) : ctrl_icp;
    assign p    = step_mode ? step_p : ctrl_p;

    // loop
    logic up, dn, offs, tick;
    real  charge_c, current_a, time_s, v_in, v_zero, phase_cycles, phase_at_s;

    pfd u_pfd (
        .ref_clk(ref_clk),
        .div_clk(div_clk),
        .up(up),
        .dn(dn),
        .offs(offs),
        .late(late),
        .wide(wide)
    );

    pump u_pump (
        .up(up),
        .dn(dn),
        .offs(offs),
        .icp(icp),
        .charge_c(charge_c),
        .current_a(current_a),
        .time_s(time_s)
    );

    filter u_filter (
        .en(en),
        .hold(hold),
        .charge_c(charge_c),
        .current_a(current_a),
        .time_s(time_s),
        .v_in(v_in),
        .v_zero(v_zero),
        .vtune(vtune_v),
        .vt_low(vt_low),
        .vt_high(vt_high)
    );

    vco u_vco (
        .en(en),
        .band(band),
        .vtune(vtune_v),
        .phase_cycles(phase_cycles),
        .phase_at_s(phase_at_s),
        .freq_hz(freq_hz),
        .tick(tick)
    );

    divider u_divider (
        .tick(tick),
        .phase_cycles(phase_cycles),
        .freq_hz(freq_hz),
        .p(p),
        .align_s(align_s),
        .div_clk(div_clk)
    );

    // lag of each div edge against its nearest reference edge
    real vtune_at_ref;

    always @(posedge ref_clk)
        vtune_at_ref = vtune_v;

    always @(posedge div_clk) begin
        int cycle;
        lag_s = ($realtime - last_ref_ns) * 1e-9;
        cycle = ref_count;
        if (lag_s > period_ns * 0.5e-9) begin
            lag_s = lag_s - period_ns * 1e-9;
            cycle = cycle + 1;
        end
        if (step_mode) begin
            // the frequency holds from the VCO's last step, which may or may not have run at this time
            $display("%0d %.6e %.6f %.6f", cycle, lag_s, vtune_at_ref,
                     phase_cycles + freq_hz * ($realtime / 1e9 - phase_at_s));
            if (cycle >= step_cycles)
                $finish;
        end
    end

endmodule
