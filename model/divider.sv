// Divider: counts VCO cycles to 16 + p, loading p at the end of each count
`timescale 1ns / 1fs

module divider (
    input  logic       tick,
    input  real        phase_cycles,
    input  real        freq_hz,
    input  logic [3:0] p,
    input  real        align_s,        // step mode: time of the first div edge, else 0
    output logic       div_clk
);

    real  step_s, delay_s, high_s, boundary, edge_ns;
    bit   aligned;
    event edge_due;

    initial begin
        step_s   = lonsac_params::get_or("model_step_s", 20e-12);
        delay_s  = lonsac_params::get("div_delay_s");
        high_s   = lonsac_params::get_or("div_high_s", 3e-9);
        boundary = 16.0;
        aligned  = 1'b0;
        div_clk  = 1'b0;
    end

    // The VCO holds freq_hz over the coming step, so a boundary inside it is found ahead of time
    // and its edge placed exactly, one divider delay later.
    always @(tick) begin
        if (align_s > 0.0 && !aligned && freq_hz > 0.0) begin
            boundary = phase_cycles + freq_hz * (align_s - delay_s - $realtime / 1e9);
            aligned  = 1'b1;
        end
        if (freq_hz > 0.0 && phase_cycles + freq_hz * step_s >= boundary) begin
            edge_ns  = $realtime + (boundary - phase_cycles) / freq_hz * 1e9 + delay_s * 1e9;
            boundary = boundary + 16.0 + real'(p);
            -> edge_due;
        end
    end

    always begin
        @(edge_due);
        if (edge_ns > $realtime)
            #(edge_ns - $realtime);
        div_clk = 1'b1;
        #(high_s * 1e9);
        div_clk = 1'b0;
    end

endmodule
