// VCO from the measured tuning curves, with pushing, stopped from enable until its start time at the
// corner (vco_start_us) has passed
`timescale 1ns / 1fs

module vco (
    input  logic       en,
    input  logic [3:0] band,
    input  real        vtune,
    output real        phase_cycles,   // at the last step
    output real        phase_at_s,     // time of the last step
    output real        freq_hz,        // held over the next step
    output logic       tick            // toggles after each step
);

    localparam int MAX_POINTS = 64;

    int  points;
    real grid_v [MAX_POINTS];
    real curve_hz [16][MAX_POINTS];
    real step_s, start_s, pushing, ripple_v, ripple_hz, enabled_at_s;

    // Linear in vtune between grid points, and on with the slope of the end segment beyond the
    // grid, because the varactor keeps tuning past the window where the pump can take vtune.
    function automatic real tuning(input int b, input real v);
        int k;
        for (k = 1; k < points - 1; k++)
            if (v <= grid_v[k])
                break;
        return curve_hz[b][k - 1] + (curve_hz[b][k] - curve_hz[b][k - 1])
               * (v - grid_v[k - 1]) / (grid_v[k] - grid_v[k - 1]);
    endfunction

    initial begin
        points = int'(lonsac_params::get("vco_points"));
        if (points < 2 || points > MAX_POINTS)
            $fatal(1, "model: vco_points %0d is outside 2 to %0d", points, MAX_POINTS);
        for (int k = 0; k < points; k++) begin
            grid_v[k] = lonsac_params::get($sformatf("vco_vt_%0d", k));
            for (int b = 0; b < 16; b++)
                curve_hz[b][k] = lonsac_params::get($sformatf("vco_f_%0d_%0d", b, k));
        end
        step_s    = lonsac_params::get_or("model_step_s", 20e-12);
        start_s   = lonsac_params::get("vco_start_us") * 1e-6;

        // step mode starts with the oscillator already running
        if ($test$plusargs("mode=step"))
            start_s = 0.0;
        pushing   = lonsac_params::get("pushing_hz_per_v");
        ripple_v  = lonsac_params::get_or("supply_ripple_v", 0.0);
        ripple_hz = lonsac_params::get_or("supply_ripple_hz", 10e6);

        enabled_at_s = 0.0;
        phase_cycles = 0.0;
        phase_at_s   = 0.0;
        freq_hz      = 0.0;
        tick         = 1'b0;

        forever begin
            real now_s;
            #(step_s * 1e9);
            now_s        = $realtime / 1e9;
            phase_cycles = phase_cycles + freq_hz * step_s;
            phase_at_s   = now_s;
            if (!en || now_s < enabled_at_s + start_s)
                freq_hz = 0.0;
            else
                freq_hz = tuning(band, vtune)
                          + pushing * ripple_v * $sin(2.0 * 3.14159265358979 * ripple_hz * now_s);
            tick = ~tick;
        end
    end

    always @(posedge en)
        enabled_at_s = $realtime / 1e9;

endmodule
