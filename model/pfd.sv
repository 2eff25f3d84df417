// Tri-state PFD with the offset pulse and the late and wide flags as built
`timescale 1ns / 1fs

module pfd (
    input  logic ref_clk,
    input  logic div_clk,
    output logic up,
    output logic dn,
    output logic offs,
    output logic late,
    output logic wide
);

    real offs_ns, wide_ns, reset_ns;
    real pulse_start_ns;
    bit  over;

    initial begin
        offs_ns  = lonsac_params::get("offs_s") * 1e9;
        wide_ns  = lonsac_params::get("wide_threshold_s") * 1e9;
        reset_ns = lonsac_params::get_or("pfd_reset_s", 200e-12) * 1e9;
        up   = 1'b0;
        dn   = 1'b0;
        offs = 1'b0;
        late = 1'b0;
        wide = 1'b0;
        over = 1'b0;
        pulse_start_ns = 0.0;
    end

    // phase flip-flops, reset a fixed delay after both are set
    event both_set;

    always @(posedge ref_clk) begin
        if (!up && !dn)
            pulse_start_ns = $realtime;
        up = 1'b1;
        if (dn)
            -> both_set;
    end

    always @(posedge div_clk) begin
        if (!up && !dn)
            pulse_start_ns = $realtime;
        dn = 1'b1;
        if (up)
            -> both_set;
    end

    always begin
        @(both_set);
        #(reset_ns);
        if ($realtime - pulse_start_ns > wide_ns)
            over = 1'b1;
        up = 1'b0;
        dn = 1'b0;
    end

    // Offset pulse after each reference edge. Both flags are sampled when it falls and hold a cycle:
    // late when div has not yet arrived, wide for any pulse since the last sample longer than the
    // window, or one still running past it.
    always @(posedge ref_clk) begin
        offs = 1'b1;
        #(offs_ns);
        offs = 1'b0;
        late = up && !dn;
        wide = over || ((up || dn) && $realtime - pulse_start_ns > wide_ns);
        over = 1'b0;
    end

endmodule
