// Lock detector on ref_clk.
// Lock is declared after 64 reference cycles in a row with no `wide` and vtune inside the window, and
// lost when 4 of the last 16 cycles had `wide`. The window condition keeps a loop that slips slowly
// against a rail from reading locked between two wide pulses. Clear restarts the count, and the
// sequencer holds it during the pump trim, whose phase steps set `wide` on purpose.

module lock_detect (
    input  logic clk,
    input  logic rst_n,
    input  logic clear,
    input  logic wide,
    input  logic in_window,
    output logic locked,
    output logic lost
);

    localparam int LOCK_CYCLES = 64;
    localparam int LOSS_COUNT  = 4;

    logic [6:0]  clean_count;
    logic [15:0] history;
    logic [4:0]  wide_count;

    always_comb begin
        wide_count = '0;
        for (int i = 0; i < 16; i++)
            wide_count = wide_count + 5'(history[i]);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            clean_count <= '0;
            history     <= '0;
            locked      <= 1'b0;
            lost        <= 1'b0;
        end else begin
            lost <= 1'b0;
            if (clear) begin
                clean_count <= '0;
                history     <= '0;
                locked      <= 1'b0;
            end else begin
                history <= {history[14:0], wide};

                if (wide || !in_window)
                    clean_count <= '0;
                else if (clean_count != 7'(LOCK_CYCLES))
                    clean_count <= clean_count + 7'd1;

                if (!locked && clean_count == 7'(LOCK_CYCLES - 1) && !wide && in_window)
                    locked <= 1'b1;
                else if (locked && wide_count >= 5'(LOSS_COUNT)) begin
                    locked      <= 1'b0;
                    lost        <= 1'b1;
                    clean_count <= '0;
                    history     <= '0;
                end
            end
        end
    end

endmodule
