// Start-up sequencer on ref_clk.
// From enable it starts the bias and VCO with vtune held at vmid, runs the band search, releases the
// loop to acquire, steps the band once if vtune sits at a rail (holding vtune at vmid again before
// the second acquisition), trims the pump current and confirms lock. A lost lock is waited for three
// times before a full recalibration. Every state is bounded by a cycle count, and any failure parks
// the loop with hold on and the error code set until the next enable or recalibration.

module sequencer (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       enable,
    input  logic       recalibrate,
    input  logic       band_manual,
    input  logic       icp_manual,
    input  logic [3:0] band_code,
    input  logic [5:0] icp_code,
    input  logic       vt_low,
    input  logic       vt_high,

    output logic       search_start,
    input  logic       search_done,
    input  logic [3:0] search_band,
    input  logic       search_fast,
    input  logic [2:0] search_error,

    output logic       trim_start,
    output logic       trim_fast,     // the band runs fast at vmid, so the loop locks below vmid
    input  logic       trim_done,
    input  logic [5:0] trim_code,
    input  logic [2:0] trim_error,

    input  logic       lock_seen,
    input  logic       lock_lost,
    output logic       lock_clear,

    output logic       en,
    output logic       hold,
    output logic       mash_run,
    output logic       first_order,
    output logic [3:0] band,
    output logic [5:0] icp,
    output logic [3:0] state,
    output logic [2:0] error,
    output logic       cal_done,
    output logic       locked
);

    localparam int START_CYCLES    = 150;   // 1.5 us
    localparam int SEARCH_TIMEOUT  = 2000;
    localparam int ACQUIRE_TIMEOUT = 800;
    localparam int ACQUIRE_SETTLE  = 300;   // 3 us, so a loop pulling toward a rail gets there
    localparam int RAIL_CYCLES     = 128;
    localparam int STEP_HOLD       = 150;   // 1.5 us, C2 back within 0.2 V of vmid
    localparam int TRIM_TIMEOUT    = 2000;
    localparam int CONFIRM_TIMEOUT = 512;
    localparam int RELOCK_TIMEOUT  = 512;
    localparam int RELOCK_TRIES    = 3;

    localparam logic [5:0] ACQUIRE_CODE = 6'd20;

    localparam logic [2:0] ERROR_END_STOP = 3'd2;
    localparam logic [2:0] ERROR_NO_LOCK  = 3'd3;
    localparam logic [2:0] ERROR_NO_COUNT = 3'd4;
    localparam logic [2:0] ERROR_RAIL     = 3'd5;

    typedef enum logic [3:0] {
        OFF     = 4'd0,
        START   = 4'd1,
        SEARCH  = 4'd2,
        ACQUIRE = 4'd3,
        STEP    = 4'd4,
        TRIM    = 4'd5,
        CONFIRM = 4'd6,
        LOCKED  = 4'd7,
        RELOCK  = 4'd8,
        PARKED  = 4'd9
    } state_t;

    state_t      current;
    logic [10:0] timer;
    logic [7:0]  rail_count;
    logic [1:0]  failed_relocks;
    logic [3:0]  band_chosen;
    logic [5:0]  icp_trimmed;
    logic        stepped;
    logic        rail;

    assign rail  = vt_low | vt_high;
    assign state = current;

    // outputs by state
    always_comb begin
        en          = current != OFF;
        hold        = current == OFF || current == START || current == SEARCH || current == STEP
                      || current == PARKED;
        mash_run    = current == ACQUIRE || current == STEP || current == TRIM
                      || current == CONFIRM || current == LOCKED || current == RELOCK;
        first_order = current == TRIM;
        lock_clear  = !(current == ACQUIRE || current == CONFIRM || current == LOCKED
                        || current == RELOCK);
        locked      = current == LOCKED;

        if (current == SEARCH)
            band = search_band;
        else if (band_manual)
            band = band_code;
        else
            band = band_chosen;

        // no pump current while held, so hold alone sets vtune during the count
        case (current)
            ACQUIRE:                 icp = icp_manual ? icp_code : ACQUIRE_CODE;
            TRIM:                    icp = trim_code;
            CONFIRM, LOCKED, RELOCK: icp = icp_manual ? icp_code : icp_trimmed;
            default:                 icp = '0;
        endcase
    end

    // transitions
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current        <= OFF;
            timer          <= '0;
            rail_count     <= '0;
            failed_relocks <= '0;
            band_chosen    <= 4'd8;
            trim_fast      <= 1'b0;
            icp_trimmed    <= ACQUIRE_CODE;
            stepped        <= 1'b0;
            error          <= '0;
            cal_done       <= 1'b0;
            search_start   <= 1'b0;
            trim_start     <= 1'b0;
        end else begin
            search_start <= 1'b0;
            trim_start   <= 1'b0;
            timer        <= timer + 11'd1;

            if (!enable) begin
                current  <= OFF;
                error    <= '0;
                cal_done <= 1'b0;
            end else if (recalibrate || current == OFF) begin
                current        <= START;
                timer          <= '0;
                error          <= '0;
                cal_done       <= 1'b0;
                stepped        <= 1'b0;
                failed_relocks <= '0;
            end else begin
                case (current)
                    START: begin
                        if (timer == 11'(START_CYCLES - 1)) begin
                            timer        <= '0;
                            rail_count   <= '0;
                            trim_fast    <= 1'b0;
                            search_start <= !band_manual;
                            if (band_manual)
                                current <= ACQUIRE;
                            else
                                current <= SEARCH;
                        end
                    end

                    SEARCH: begin
                        if (search_done) begin
                            timer       <= '0;
                            rail_count  <= '0;
                            band_chosen <= search_band;
                            trim_fast   <= search_fast;
                            if (search_error != 3'd0) begin
                                error   <= search_error;
                                current <= PARKED;
                            end else
                                current <= ACQUIRE;
                        end else if (timer == 11'(SEARCH_TIMEOUT)) begin
                            error   <= ERROR_NO_COUNT;
                            current <= PARKED;
                        end
                    end

                    // Lock must hold with vtune in the window ACQUIRE_SETTLE cycles after the
                    // release, because a band that falls just short still reads locked while vtune
                    // climbs. A rail for RAIL_CYCLES in a row ends the wait early. After a band step
                    // that count starts only once ACQUIRE_SETTLE has passed, because the loop
                    // released from vmid into a band that runs fast or slow there can sit at the
                    // other rail while its first cycle slips unwind.
                    ACQUIRE: begin
                        rail_count <= (rail && (!stepped || timer >= 11'(ACQUIRE_SETTLE)))
                                      ? rail_count + 8'd1 : 8'd0;
                        if (lock_seen && !rail && timer >= 11'(ACQUIRE_SETTLE)) begin
                            timer      <= '0;
                            trim_start <= !icp_manual;
                            if (icp_manual)
                                current <= LOCKED;
                            else
                                current <= TRIM;
                            cal_done   <= icp_manual;
                        end else if (rail_count == 8'(RAIL_CYCLES - 1) || timer == 11'(ACQUIRE_TIMEOUT)
                                     || (lock_seen && rail && timer >= 11'(ACQUIRE_SETTLE))) begin
                            timer <= '0;
                            if (rail && !stepped && !band_manual
                                && !(vt_high && band_chosen == 4'd15)
                                && !(vt_low && band_chosen == 4'd0)) begin
                                stepped     <= 1'b1;
                                band_chosen <= vt_high ? band_chosen + 4'd1 : band_chosen - 4'd1;
                                trim_fast   <= vt_high;
                                current     <= STEP;
                            end else begin
                                error   <= (rail && !band_manual) ? ERROR_RAIL : ERROR_NO_LOCK;
                                current <= PARKED;
                            end
                        end
                    end

                    // One band toward the rail vtune sat at. The loop left at a rail would swing
                    // through the whole window and rail again before the check, so vtune is held
                    // back at vmid first, as it was for the first acquisition.
                    STEP: begin
                        if (timer == 11'(STEP_HOLD - 1)) begin
                            timer      <= '0;
                            rail_count <= '0;
                            current    <= ACQUIRE;
                        end
                    end

                    TRIM: begin
                        if (trim_done) begin
                            timer       <= '0;
                            icp_trimmed <= trim_code;
                            if (trim_error != 3'd0) begin
                                error   <= trim_error;
                                current <= PARKED;
                            end else
                                current <= CONFIRM;
                        end else if (timer == 11'(TRIM_TIMEOUT)) begin
                            error   <= ERROR_END_STOP;
                            current <= PARKED;
                        end
                    end

                    CONFIRM: begin
                        if (lock_seen) begin
                            cal_done <= 1'b1;
                            current  <= LOCKED;
                        end else if (timer == 11'(CONFIRM_TIMEOUT)) begin
                            error   <= ERROR_NO_LOCK;
                            current <= PARKED;
                        end
                    end

                    LOCKED: begin
                        timer <= '0;
                        if (lock_lost)
                            current <= RELOCK;
                    end

                    RELOCK: begin
                        if (lock_seen) begin
                            failed_relocks <= '0;
                            current        <= LOCKED;
                        end else if (timer == 11'(RELOCK_TIMEOUT)) begin
                            timer <= '0;
                            if (failed_relocks == 2'(RELOCK_TRIES - 1)) begin
                                failed_relocks <= '0;
                                stepped        <= 1'b0;
                                cal_done       <= 1'b0;
                                current        <= START;
                            end else
                                failed_relocks <= failed_relocks + 2'd1;
                        end
                    end

                    PARKED: timer <= '0;

                    default: current <= OFF;
                endcase
            end
        end
    end

endmodule
