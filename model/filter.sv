// Third-order passive filter with the varactor wells on C3, hold to vmid and the window comparators
`timescale 1ns / 1fs

module filter (
    input  logic en,            // bias on, so vmid is there
    input  logic hold,
    input  real  charge_c,
    input  real  current_a,
    input  real  time_s,
    output real  v_in,          // pump node, C1
    output real  v_zero,        // C2 behind R2
    output real  vtune,         // C3 and the wells behind R3
    output logic vt_low,
    output logic vt_high
);

    real c1, r2, c2, r3, c3, r_hold, vmid, low_v, high_v, vdd;
    real step_s, charge_last;

    // Backward Euler over a fixed step, (C/dt + G) v' = C/dt v + i, solved by elimination.
    // The pump's charge over the step is taken exactly, so the pulse edges need no finer step.
    task automatic advance(input real dq);
        real g2, g3, gh, a11, a12, a13, a22, a33, b1, b2, b3, m2, m3;

        g2 = 1.0 / r2;
        g3 = 1.0 / r3;
        gh = hold ? 1.0 / r_hold : 0.0;

        a11 = c1 / step_s + g2 + g3 + gh;
        a12 = -g2;
        a13 = -g3;
        a22 = c2 / step_s + g2;
        a33 = c3 / step_s + g3;

        b1 = c1 / step_s * v_in + dq / step_s + gh * (en ? vmid : 0.0);
        b2 = c2 / step_s * v_zero;
        b3 = c3 / step_s * vtune;

        // rows 2 and 3 give v_zero and vtune from v_in
        m2 = a12 / a22;
        m3 = a13 / a33;
        v_in   = (b1 - m2 * b2 - m3 * b3) / (a11 - m2 * a12 - m3 * a13);

        // the pump's sources run out of headroom at the supplies
        if (v_in < 0.0)
            v_in = 0.0;
        else if (v_in > vdd)
            v_in = vdd;
        v_zero = (b2 - a12 * v_in) / a22;
        vtune  = (b3 - a13 * v_in) / a33;
    endtask

    initial begin
        c1     = lonsac_params::get("c1_f");
        r2     = lonsac_params::get("r2_ohm");
        c2     = lonsac_params::get("c2_f");
        r3     = lonsac_params::get("r3_ohm");
        c3     = lonsac_params::get("c3_f") + lonsac_params::get("wells_f");
        r_hold = lonsac_params::get("hold_r_ohm");
        vmid   = lonsac_params::get("vmid_v");
        vdd    = lonsac_params::get("vdd");
        low_v  = lonsac_params::get("vt_low_v");
        high_v = lonsac_params::get("vt_high_v");
        step_s = lonsac_params::get_or("model_step_s", 20e-12);

        // step mode starts from a run's filter state, all three nodes at vtune0 unless given
        if (!$value$plusargs("vtune0=%f", vtune))
            vtune = 0.0;
        if (!$value$plusargs("vin0=%f", v_in))
            v_in = vtune;
        if (!$value$plusargs("vzero0=%f", v_zero))
            v_zero = vtune;
        vt_low      = v_in < low_v;
        vt_high     = v_in > high_v;
        charge_last = 0.0;

        forever begin
            real charge_now;
            #(step_s * 1e9);
            charge_now = charge_c + current_a * ($realtime / 1e9 - time_s);
            advance(charge_now - charge_last);
            charge_last = charge_now;

            // the comparators watch the pump node
            vt_low  = v_in < low_v;
            vt_high = v_in > high_v;
        end
    end

endmodule
