// Band search by frequency count, on ref_clk with vtune held at vmid and the divider at 16.
// A binary search sets band[3:0] from the top bit down, keeping a bit when the counted frequency is
// below the target. Each count is the difference of the div_clk Gray counter over 128 reference
// cycles for the first two decisions and 256 for the last two. The nearer of the two bracketing bands
// is kept, after one more count of the other band unless both already have a 256-cycle count or the
// counts at hand already tell which is nearer. A start restarts the search from any phase, and run
// low abandons it.

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        run,
    input  logic [24:0] word,          // target, 5.20 multiples of f_ref
    input  logic [11:0] div_count,     // div_clk Gray counter, already in binary on ref_clk
    output logic [3:0]  band,
    output logic        band_fast,     // the band chosen runs at or above the target at vmid
    output logic        band_close,    // within its count's tolerance of the target, so either side
    output logic        done,
    output logic [2:0]  error
);

    localparam int SETTLE_CYCLES = 8;

    // A count below this is no oscillator at all (a real band gives about 290 in 128 cycles).
    localparam logic [11:0] MIN_COUNT = 12'd16;

    // one count of 256 cycles, 6.25 MHz, in 5.20 units
    localparam logic [26:0] TOLERANCE = 27'd1 << 16;

    // An end band this far short of the word may still reach it within the vtune window (the bands
    // reach 22 to 48 MHz from vmid in the model's sets), so it goes to acquisition and the vtune check
    // decides.
    localparam logic [26:0] END_TOLERANCE = 27'd8 << 16;

    localparam logic [2:0] ERROR_NO_BRACKET = 3'd1;
    localparam logic [2:0] ERROR_NO_COUNT   = 3'd4;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, DECIDE, OTHER_SETTLE, OTHER_COUNT, CHOOSE} phase_t;

    phase_t      phase;
    logic [8:0]  timer;
    logic [1:0]  bit_index;
    logic [3:0]  kept;
    logic [11:0] start_count, counted;
    logic [26:0] measured, measured_low, measured_high, target;
    logic        long_window, last_kept, low_long, high_long;

    assign long_window = (phase == OTHER_COUNT) || (bit_index < 2'd2);
    assign counted     = div_count - start_count;
    assign target      = {2'b00, word};

    // counted div edges as a multiple of f_ref: count * 16 / window
    assign measured = long_window ? 27'(counted) << 16 : 27'(counted) << 17;

    // distances to the target; a recount may land on the other side by one count
    logic [26:0] below, above;
    assign below = (target > measured_low) ? target - measured_low : measured_low - target;
    assign above = (measured_high > target) ? measured_high - target : target - measured_high;

    // A count is good to one count either way, two tolerances in the short window. When the
    // nearer band stays nearer at both ends of the two counts, a recount cannot change the choice.
    logic [26:0] slack, low_tolerance, high_tolerance;
    logic        clear;

    assign low_tolerance  = low_long ? TOLERANCE : TOLERANCE << 1;
    assign high_tolerance = high_long ? TOLERANCE : TOLERANCE << 1;

    assign slack = low_tolerance + high_tolerance;
    assign clear = kept != 4'd0 && (above > below + slack || below > above + slack);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase         <= IDLE;
            timer         <= '0;
            bit_index     <= 2'd3;
            kept          <= '0;
            band          <= 4'd8;
            band_fast     <= 1'b0;
            band_close    <= 1'b0;
            start_count   <= '0;
            measured_low  <= '0;
            measured_high <= '0;
            last_kept     <= 1'b0;
            low_long      <= 1'b0;
            high_long     <= 1'b0;
            done          <= 1'b0;
            error         <= '0;
        end else begin
            done <= 1'b0;
            if (!run)
                phase <= IDLE;
            else if (start) begin
                kept      <= '0;
                bit_index <= 2'd3;
                band      <= 4'b1000;
                timer     <= '0;
                error     <= '0;
                low_long  <= 1'b0;
                high_long <= 1'b0;
                phase     <= SETTLE;
            end else begin
                case (phase)
                    IDLE: ;

                    SETTLE, OTHER_SETTLE: begin
                        timer <= timer + 9'd1;
                        if (timer == 9'(SETTLE_CYCLES - 1)) begin
                            timer       <= '0;
                            start_count <= div_count;
                            if (phase == SETTLE)
                                phase <= COUNT;
                            else
                                phase <= OTHER_COUNT;
                        end
                    end

                    COUNT, OTHER_COUNT: begin
                        timer <= timer + 9'd1;
                        if (timer == (long_window ? 9'd255 : 9'd127)) begin
                            timer <= '0;
                            if (counted < MIN_COUNT) begin
                                error <= ERROR_NO_COUNT;
                                phase <= IDLE;
                                done  <= 1'b1;
                            end else if (phase == COUNT) begin
                                // keep the bit when the band is slow
                                last_kept <= measured < target;
                                if (measured < target) begin
                                    kept         <= band;
                                    measured_low <= measured;
                                    low_long     <= long_window;
                                end else begin
                                    measured_high <= measured;
                                    high_long     <= long_window;
                                end
                                phase <= DECIDE;
                            end else begin
                                if (last_kept)
                                    measured_high <= measured;
                                else
                                    measured_low <= measured;
                                phase <= CHOOSE;
                            end
                        end
                    end

                    // The last band counted slow is kept and the last counted fast is kept + 1,
                    // so both counts are at hand when both came from the long window.
                    DECIDE: begin
                        if (bit_index != 2'd0) begin
                            bit_index <= bit_index - 2'd1;
                            band      <= kept | (4'b0001 << (bit_index - 2'd1));
                            phase     <= SETTLE;
                        end else if (last_kept && kept == 4'd15) begin
                            // no faster band to compare with
                            band       <= 4'd15;
                            band_fast  <= 1'b0;
                            band_close <= below <= low_tolerance;
                            phase      <= IDLE;
                            done       <= 1'b1;
                            if (target > measured_low && below > END_TOLERANCE)
                                error <= ERROR_NO_BRACKET;
                        end else if ((low_long && high_long) || clear) begin
                            phase <= CHOOSE;
                        end else begin
                            band  <= last_kept ? kept + 4'd1 : kept;
                            phase <= OTHER_SETTLE;
                        end
                    end

                    CHOOSE: begin
                        phase <= IDLE;
                        done  <= 1'b1;
                        if (kept == 4'd0 && measured_low > target + END_TOLERANCE) begin
                            band       <= 4'd0;
                            band_fast  <= 1'b1;
                            band_close <= 1'b0;
                            error      <= ERROR_NO_BRACKET;
                        end else if (kept == 4'd0 && measured_low >= target) begin
                            band       <= 4'd0;
                            band_fast  <= 1'b1;
                            band_close <= below <= low_tolerance;
                        end else begin
                            band       <= (above < below) ? kept + 4'd1 : kept;
                            band_fast  <= above < below;
                            band_close <= (above < below) ? above <= high_tolerance : below <= low_tolerance;
                        end
                    end

                    default: phase <= IDLE;
                endcase
            end
        end
    end

endmodule
