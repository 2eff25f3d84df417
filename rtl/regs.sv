// APB3 register block on ref_clk.
// The effective word n_int + (frac_en ? frac : 0) is formed here, so the band search target and the
// MASH always see the same number. While enabled, a write that changes the effective word or a manual
// mode, or one with start set, asks the sequencer for a recalibration. A rewrite of the same word
// leaves a lock alone, so firmware may write its whole configuration again at any time.
//
// | Address | Name        | Fields                                                                         | Reset      |
// |---------|-------------|--------------------------------------------------------------------------------|------------|
// | 0x00    | CTRL        | start[4] (write 1, self-clearing), icp_manual[3], band_manual[2], frac_en[1], enable[0] | 0 |
// | 0x04    | NF          | n_int[24:20], frac[19:0]                                                       | 24.0       |
// | 0x08    | BAND        | band[3:0]: manual code on write, code in use on read                           | 8          |
// | 0x0C    | ICP         | icp[5:0]: manual code on write, code in use on read                            | 20         |
// | 0x10    | STATUS      | vtune_near_rail[13], slipped[12] (both sticky, write 1 to clear), state[11:8], error[6:4], cal_done[2], lost[1] (sticky, write 1 to clear), locked[0] | 0 |
// | 0x14    | TRIM_TARGET | target[7:0], pump trim response in ref cycles, the mean of its two step counts  | 24         |
//
// Other addresses read 0 and answer with pslverr.

module regs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [7:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    output logic        pready,
    output logic        pslverr,

    input  logic [3:0]  state,
    input  logic [2:0]  error,
    input  logic        cal_done,
    input  logic        locked,
    input  logic        lost_event,
    input  logic        slip_event,    // wide in lock, a cycle slip
    input  logic        rail_event,    // a window comparator set in lock
    input  logic [3:0]  band_in_use,
    input  logic [5:0]  icp_in_use,

    output logic        enable,
    output logic        band_manual,
    output logic        icp_manual,
    output logic [3:0]  band_code,
    output logic [5:0]  icp_code,
    output logic [24:0] word,
    output logic [7:0]  trim_target,
    output logic        recalibrate
);

    localparam logic [7:0] ADDR_CTRL        = 8'h00;
    localparam logic [7:0] ADDR_NF          = 8'h04;
    localparam logic [7:0] ADDR_BAND        = 8'h08;
    localparam logic [7:0] ADDR_ICP         = 8'h0C;
    localparam logic [7:0] ADDR_STATUS      = 8'h10;
    localparam logic [7:0] ADDR_TRIM_TARGET = 8'h14;

    localparam logic [24:0] NF_RESET          = {5'd24, 20'd0};
    localparam logic [7:0]  TRIM_TARGET_RESET = 8'd24;

    logic [4:0]  n_int;
    logic [19:0] frac;
    logic        lost, slipped, near_rail;
    logic        frac_en;
    logic        setup, access, write_access, mapped;
    logic [24:0] nf_word, ctrl_word;

    assign setup        = psel & ~penable;
    assign access       = psel & penable;
    assign write_access = access & pwrite;

    always_comb begin
        case (paddr)
            ADDR_CTRL, ADDR_NF, ADDR_BAND, ADDR_ICP, ADDR_STATUS, ADDR_TRIM_TARGET: mapped = 1'b1;
            default: mapped = 1'b0;
        endcase
    end

    assign pready  = 1'b1;
    assign pslverr = access & ~mapped;

    assign word = {n_int, frac_en ? frac : 20'd0};

    // effective word after an NF or a CTRL write
    assign nf_word   = {pwdata[24:20], frac_en ? pwdata[19:0] : 20'd0};
    assign ctrl_word = {n_int, pwdata[1] ? frac : 20'd0};

    // writes
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable      <= 1'b0;
            frac_en     <= 1'b0;
            band_manual <= 1'b0;
            icp_manual  <= 1'b0;
            n_int       <= NF_RESET[24:20];
            frac        <= NF_RESET[19:0];
            band_code   <= 4'd8;
            icp_code    <= 6'd20;
            trim_target <= TRIM_TARGET_RESET;
            recalibrate <= 1'b0;
        end else begin
            recalibrate <= 1'b0;
            if (write_access) begin
                case (paddr)
                    ADDR_CTRL: begin
                        enable      <= pwdata[0];
                        frac_en     <= pwdata[1];
                        band_manual <= pwdata[2];
                        icp_manual  <= pwdata[3];
                        if (enable && pwdata[0] &&
                            (pwdata[4] || ctrl_word != word || pwdata[2] != band_manual
                             || pwdata[3] != icp_manual))
                            recalibrate <= 1'b1;
                    end
                    ADDR_NF: begin
                        n_int <= pwdata[24:20];
                        frac  <= pwdata[19:0];
                        if (enable && nf_word != word)
                            recalibrate <= 1'b1;
                    end
                    ADDR_BAND:        band_code   <= pwdata[3:0];
                    ADDR_ICP:         icp_code    <= pwdata[5:0];
                    ADDR_TRIM_TARGET: trim_target <= pwdata[7:0];
                    default: ;
                endcase
            end
        end
    end

    // Sticky loss of lock, slip and vtune near a rail. Near a rail the band is drifting out of
    // reach, and firmware recalibrates when it suits.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            lost      <= 1'b0;
            slipped   <= 1'b0;
            near_rail <= 1'b0;
        end else begin
            if (lost_event)
                lost <= 1'b1;
            else if (write_access && paddr == ADDR_STATUS && pwdata[1])
                lost <= 1'b0;
            if (slip_event)
                slipped <= 1'b1;
            else if (write_access && paddr == ADDR_STATUS && pwdata[12])
                slipped <= 1'b0;
            if (rail_event)
                near_rail <= 1'b1;
            else if (write_access && paddr == ADDR_STATUS && pwdata[13])
                near_rail <= 1'b0;
        end
    end

    // Read data is registered in the setup phase, so prdata never follows an unknown paddr
    // straight to the pins.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            prdata <= '0;
        else if (setup) begin
            case (paddr)
                ADDR_CTRL:        prdata <= {27'd0, 1'b0, icp_manual, band_manual, frac_en, enable};
                ADDR_NF:          prdata <= {7'd0, n_int, frac};
                ADDR_BAND:        prdata <= {28'd0, band_in_use};
                ADDR_ICP:         prdata <= {26'd0, icp_in_use};
                ADDR_STATUS:      prdata <= {18'd0, near_rail, slipped, state, 1'b0, error, 1'b0, cal_done, lost, locked};
                ADDR_TRIM_TARGET: prdata <= {24'd0, trim_target};
                default:          prdata <= '0;
            endcase
        end
    end

endmodule
