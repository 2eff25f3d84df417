// Start-up sequencer on ref_clk.
// From enable it starts the bias and VCO with vtune held at vmid, runs the band search, aligns the
// divider's phase, releases the loop to acquire, steps the band once if vtune sits at a rail (holding
// vtune at vmid again before the second acquisition), trims the pump current (or only checks a
// manual code) and confirms lock. A lost lock is waited for three times before a full recalibration.
// Every state is bounded by a cycle count, and any failure parks the loop with hold on and the error
// code set until the next enable or recalibration. Every output is a flop loaded from the state being
// entered, so none can glitch when several state bits change.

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
    input  logic       late,          // sampled on the falling edge of ref_clk

    output logic       search_start,
    output logic       search_run,    // low aborts the search in any phase
    input  logic       search_done,
    input  logic [3:0] search_band,
    input  logic       search_fast,
    input  logic       search_close,  // the band's side at vmid is within the count's tolerance
    input  logic [2:0] search_error,

    output logic       trim_start,
    output logic       trim_run,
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
    output logic       align,         // sweep the divider's phase later
    output logic [3:0] band,
    output logic [5:0] icp,
    output logic [3:0] state,
    output logic [2:0] error,
    output logic       cal_done,
    output logic       locked
);

    localparam int START_CYCLES    = 400;   // bias and VCO start (3.65 us at ss), then the count
    localparam int SEARCH_TIMEOUT  = 2000;
    localparam int ACQUIRE_TIMEOUT = 800;
    localparam int ACQUIRE_SETTLE  = 300;   // 3 us, so a loop pulling toward a rail gets there
    localparam int RAIL_CYCLES     = 64;
    localparam int QUIET_CYCLES    = 256;   // longer than a slipping band stays off its rail
    localparam int STEP_HOLD       = 150;   // 1.5 us, C2 back within 0.2 V of vmid
    localparam int RELEASE_START   = 8;     // the MASH out of reset and the divider at the word
    localparam int RELEASE_TIMEOUT = 80;    // more than a reference period of sweep and the drift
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
        PARKED  = 4'd9,
        RELEASE = 4'd10
    } state_t;

    state_t      current, following;
    logic        failed;
    logic [10:0] timer;
    logic [7:0]  rail_count;
    logic [1:0]  failed_relocks;
    logic [3:0]  band_chosen, chosen;
    logic [5:0]  icp_trimmed, trimmed;
    logic        stepped;
    logic        band_fast;       // the band runs fast at vmid, so the loop locks below vmid
    logic        band_close;      // or it may run either way
    logic [8:0]  quiet_count;
    logic        rail, end_rail, toward_rail, counted_rail, step_possible;

    // A band slow at vmid locks above it, so only vt_high can say it falls short (and vt_low only
    // for a fast band). The other rail is the release transient. A band counted within its count's
    // tolerance of the target may run either way, so there both rails count.
    assign rail         = vt_low | vt_high;
    assign end_rail     = (vt_high && band_chosen == 4'd15) || (vt_low && band_chosen == 4'd0);
    assign toward_rail  = (band_manual || band_close) ? rail : (band_fast ? vt_low : vt_high);
    assign counted_rail = toward_rail && !end_rail
                          && (!(stepped || band_manual) || timer >= 11'(ACQUIRE_SETTLE));
    assign step_possible = toward_rail && !stepped && !band_manual && !end_rail;
    assign state = current;

    // Transitions. `following`, `chosen` and `trimmed` are this cycle's next values, from which the
    // outputs below are loaded in the same edge.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            current        <= OFF;
            timer          <= '0;
            rail_count     <= '0;
            quiet_count    <= '0;
            failed_relocks <= '0;
            band_chosen    <= 4'd8;
            band_fast      <= 1'b0;
            band_close     <= 1'b0;
            icp_trimmed    <= ACQUIRE_CODE;
            stepped        <= 1'b0;
            error          <= '0;
            cal_done       <= 1'b0;
            search_start   <= 1'b0;
            trim_start     <= 1'b0;
            search_run     <= 1'b0;
            trim_run       <= 1'b0;
            en             <= 1'b0;
            hold           <= 1'b1;
            mash_run       <= 1'b0;
            first_order    <= 1'b0;
            align          <= 1'b0;
            lock_clear     <= 1'b1;
            locked         <= 1'b0;
            band           <= 4'd8;
            icp            <= '0;
        end else begin
            following = current;
            chosen    = band_chosen;
            trimmed   = icp_trimmed;
            failed    = 1'b0;

            search_start <= 1'b0;
            trim_start   <= 1'b0;
            timer        <= timer + 11'd1;

            if (!enable) begin
                following = OFF;
                error    <= '0;
                cal_done <= 1'b0;
            end else if (recalibrate || current == OFF) begin
                following = START;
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
                            quiet_count  <= '0;
                            band_fast    <= 1'b0;
                            band_close   <= 1'b0;
                            search_start <= !band_manual;
                            if (band_manual)
                                following = RELEASE;
                            else
                                following = SEARCH;
                        end
                    end

                    SEARCH: begin
                        if (search_done) begin
                            timer       <= '0;
                            rail_count  <= '0;
                            quiet_count <= '0;
                            chosen      = search_band;
                            band_fast   <= search_fast;
                            band_close  <= search_close;
                            if (search_error != 3'd0) begin
                                error     <= search_error;
                                following = PARKED;
                            end else
                                following = RELEASE;
                        end else if (timer == 11'(SEARCH_TIMEOUT)) begin
                            error     <= ERROR_NO_COUNT;
                            following = PARKED;
                        end
                    end

                    // The divider ran at 16 through the search, so the PFD comes out of it taking
                    // each div edge for one a whole period early, and the pump would then throw
                    // vtune to the low rail and slip the loop for tens of cycles. With vtune still
                    // held and no pump current, the divider's phase is swept later until `late`
                    // first reads set. The PFD then takes the lag as it is, and the lag lies just
                    // past the offset pulse, near the lock point.
                    RELEASE: begin
                        if ((timer >= 11'(RELEASE_START) && late) || timer == 11'(RELEASE_TIMEOUT)) begin
                            timer       <= '0;
                            rail_count  <= '0;
                            quiet_count <= '0;
                            following   = ACQUIRE;
                        end
                    end

                    // Lock must hold with vtune in the window ACQUIRE_SETTLE cycles after the
                    // release, because a band that falls just short still reads locked while vtune
                    // climbs, and QUIET_CYCLES after vtune last sat at the rail on the band's side,
                    // because a band that slips cycles reads locked for a while after each slip. A
                    // rail on the band's side for RAIL_CYCLES in a row ends the wait early. After a
                    // band step, and with a manual band, that count starts only once ACQUIRE_SETTLE
                    // has passed, because the band may run fast or slow at vmid and the release
                    // transient holds a rail for a while. An end band at the rail beyond it has no
                    // band to step to and may still be pulling in toward the window edge, so there
                    // only a lock inside the window or the timeout ends the wait. A manual code goes
                    // through the trim too, which then only checks that the loop corrects.
                    ACQUIRE: begin
                        rail_count  <= counted_rail ? rail_count + 8'd1 : 8'd0;
                        quiet_count <= counted_rail ? 9'd0
                                       : quiet_count + 9'(quiet_count != 9'(QUIET_CYCLES));
                        if (lock_seen && !rail && timer >= 11'(ACQUIRE_SETTLE)
                            && quiet_count == 9'(QUIET_CYCLES)) begin
                            timer      <= '0;
                            trim_start <= 1'b1;
                            following  = TRIM;
                        end else if ((rail_count == 8'(RAIL_CYCLES - 1) && counted_rail)
                                     || timer == 11'(ACQUIRE_TIMEOUT)
                                     || (lock_seen && toward_rail && !end_rail
                                         && timer >= 11'(ACQUIRE_SETTLE)))
                            failed = 1'b1;
                    end

                    // One band toward the rail vtune sat at. The loop left at a rail would swing
                    // through the whole window and rail again before the check, so vtune is held
                    // back at vmid first, as it was for the first acquisition.
                    STEP: begin
                        if (timer == 11'(STEP_HOLD - 1)) begin
                            timer       <= '0;
                            rail_count  <= '0;
                            quiet_count <= '0;
                            following   = ACQUIRE;
                        end
                    end

                    // A loop that does not correct may be a band still climbing to its rail, so a
                    // failed check or confirmation takes the same band step as a rail in ACQUIRE.
                    TRIM: begin
                        if (trim_done) begin
                            timer   <= '0;
                            trimmed = trim_code;
                            if (trim_error == ERROR_NO_LOCK)
                                failed = 1'b1;
                            else if (trim_error != 3'd0) begin
                                error     <= trim_error;
                                following = PARKED;
                            end else
                                following = CONFIRM;
                        end else if (timer == 11'(TRIM_TIMEOUT)) begin
                            error     <= ERROR_END_STOP;
                            following = PARKED;
                        end
                    end

                    CONFIRM: begin
                        if (lock_seen) begin
                            cal_done  <= 1'b1;
                            following = LOCKED;
                        end else if (timer == 11'(CONFIRM_TIMEOUT))
                            failed = 1'b1;
                    end

                    LOCKED: begin
                        timer <= '0;
                        if (lock_lost)
                            following = RELOCK;
                    end

                    RELOCK: begin
                        if (lock_seen) begin
                            failed_relocks <= '0;
                            following      = LOCKED;
                        end else if (timer == 11'(RELOCK_TIMEOUT)) begin
                            timer <= '0;
                            if (failed_relocks == 2'(RELOCK_TRIES - 1)) begin
                                failed_relocks <= '0;
                                stepped        <= 1'b0;
                                cal_done       <= 1'b0;
                                following      = START;
                            end else
                                failed_relocks <= failed_relocks + 2'd1;
                        end
                    end

                    PARKED: timer <= '0;

                    default: following = OFF;
                endcase

                // one band toward the rail vtune sits at, or the error
                if (failed) begin
                    timer <= '0;
                    if (step_possible) begin
                        stepped    <= 1'b1;
                        chosen     = vt_high ? band_chosen + 4'd1 : band_chosen - 4'd1;
                        band_fast  <= vt_high;
                        band_close <= 1'b0;
                        following  = STEP;
                    end else begin
                        error     <= (rail && !band_manual) ? ERROR_RAIL : ERROR_NO_LOCK;
                        following = PARKED;
                    end
                end
            end

            current     <= following;
            band_chosen <= chosen;
            icp_trimmed <= trimmed;

            // outputs of the state entered
            en          <= following != OFF;
            hold        <= following == OFF || following == START || following == SEARCH
                           || following == RELEASE || following == STEP || following == PARKED;
            mash_run    <= following == RELEASE || following == ACQUIRE || following == STEP
                           || following == TRIM || following == CONFIRM || following == LOCKED
                           || following == RELOCK;
            first_order <= following == TRIM;
            align       <= following == RELEASE;
            lock_clear  <= !(following == ACQUIRE || following == CONFIRM || following == LOCKED
                             || following == RELOCK);
            locked      <= following == LOCKED;
            search_run  <= following == SEARCH;
            trim_run    <= following == TRIM;

            if (following == SEARCH)
                band <= search_band;
            else if (band_manual)
                band <= band_code;
            else
                band <= chosen;

            // no pump current while held, so hold alone sets vtune during the count
            case (following)
                ACQUIRE:                 icp <= icp_manual ? icp_code : ACQUIRE_CODE;
                TRIM:                    icp <= trim_code;
                CONFIRM, LOCKED, RELOCK: icp <= icp_manual ? icp_code : trimmed;
                default:                 icp <= '0;
            endcase
        end
    end

endmodule
