// Charge pump: code times the unit current, dn and the offset sink adding, mismatch and leak
`timescale 1ns / 1fs

module pump (
    input  logic       up,
    input  logic       dn,
    input  logic       offs,
    input  logic [5:0] icp,
    output real        charge_c,     // delivered into the filter up to time_s
    output real        current_a,    // flowing since time_s
    output real        time_s
);

    real unit_a, mismatch, leak_a;

    initial begin
        unit_a    = lonsac_params::get("icp_unit_a");
        mismatch  = lonsac_params::get("pump_mismatch");
        leak_a    = lonsac_params::get("pump_leak_a");
        charge_c  = 0.0;
        time_s    = 0.0;
        current_a = -leak_a;
    end

    // i = Icp up - Icp (1 + mismatch)(dn + offs) - leak
    // In a product $realtime comes out of Verilator in whole time units, so time is divided here
    // and in the filter, VCO and divider, never multiplied.
    always @(up or dn or offs or icp) begin
        real icp_a;
        charge_c  = charge_c + current_a * ($realtime / 1e9 - time_s);
        time_s    = $realtime / 1e9;
        icp_a     = icp * unit_a;
        current_a = icp_a * up - icp_a * (1.0 + mismatch) * (real'(dn) + real'(offs)) - leak_a;
    end

endmodule
