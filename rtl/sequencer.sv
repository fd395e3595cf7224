// Start-up and calibration sequence with a timeout in every state.
`timescale 1ns/1ps

module sequencer #(
    parameter int BIAS_CYCLES   = 5000,
    parameter int BAND_TIMEOUT  = 4096,
    parameter int TABLE_TIMEOUT = 5_000_000,
    parameter int WORD_TIMEOUT  = 4096,
    parameter int FLL_TIMEOUT   = 32768,
    parameter int LOCK_TIMEOUT  = 32768
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       enable,
    input  logic       n_changed,
    input  logic       band_done,
    input  logic       band_fail,
    input  logic [2:0] band_reason,
    input  logic       table_done,
    input  logic       table_fail,
    input  logic       fll_looping,
    input  logic       fll_unreachable,
    input  logic       fll_done,
    input  logic       fll_fail,
    input  logic       locked,
    input  logic       lost,
    output logic [3:0] state,
    output logic       entry,               // first cycle in a state, or a restart
    output logic [2:0] reason,
    output logic [3:0] fail_state,
    output logic       hold,
    output logic       table_valid
);

    localparam logic [3:0] IDLE        = 4'd0;
    localparam logic [3:0] BIAS_WAIT   = 4'd1;
    localparam logic [3:0] BAND_SEARCH = 4'd2;
    localparam logic [3:0] STEP_TABLE  = 4'd3;
    localparam logic [3:0] WORD_SEARCH = 4'd4;
    localparam logic [3:0] FLL         = 4'd5;
    localparam logic [3:0] PHASE_LOCK  = 4'd6;
    localparam logic [3:0] TRACKING    = 4'd7;
    localparam logic [3:0] CAL_FAIL    = 4'd8;

    localparam logic [2:0] OUT_OF_RANGE = 3'd3;
    localparam logic [2:0] NO_LOCK = 3'd4;
    localparam logic [1:0] RETRIES = 2'd2;
    localparam logic [2:0] TIMEOUT = 3'd5;
    localparam logic [2:0] BAD_COUNT = 3'd6;

    logic [23:0] timer;
    logic [23:0] limit;
    logic [3:0]  next;
    logic [2:0]  next_reason;
    logic        restart, expired;
    logic [1:0]  retries;                   // band searches repeated after a word search out of reach

    // STATE LIMITS
    always_comb begin
        case (state)
            BIAS_WAIT:   limit = 24'(BIAS_CYCLES - 1);
            BAND_SEARCH: limit = 24'(BAND_TIMEOUT);
            STEP_TABLE:  limit = 24'(TABLE_TIMEOUT);
            WORD_SEARCH: limit = 24'(WORD_TIMEOUT);
            FLL:         limit = 24'(FLL_TIMEOUT);
            PHASE_LOCK:  limit = 24'(LOCK_TIMEOUT);
            default:     limit = '1;
        endcase
    end

    assign expired = timer == limit;
    assign restart = n_changed && state != IDLE && state != BIAS_WAIT;

    // SUB-BLOCK RESULTS
    // A sub-block clears its done and fail only at the end of the entry cycle,
    // so in that cycle they still hold the last run's outcome. They are ignored
    // there, or a restart in the cycle in which band search finishes would be
    // taken as the end of the new search.
    logic band_over, band_failed, table_over, table_failed;
    logic word_looping, word_unreachable, fll_over, fll_failed, lock_reached;

    assign band_over        = !entry && band_done;
    assign band_failed      = !entry && band_fail;
    assign table_over       = !entry && table_done;
    assign table_failed     = !entry && table_fail;
    assign word_looping     = !entry && fll_looping;
    assign word_unreachable = !entry && fll_unreachable;
    assign fll_over         = !entry && fll_done;
    assign fll_failed       = !entry && fll_fail;
    assign lock_reached     = !entry && locked;

    // NEXT STATE
    always_comb begin
        next        = state;
        next_reason = 3'd0;
        if (!enable) begin
            next = IDLE;
        end else if (restart) begin
            next = BAND_SEARCH;
        end else begin
            case (state)
                IDLE:        next = BIAS_WAIT;
                BIAS_WAIT:   if (expired) next = BAND_SEARCH;
                BAND_SEARCH: begin
                    if (band_failed) begin
                        next        = CAL_FAIL;
                        next_reason = band_reason;
                    end else if (band_over) begin
                        next = table_valid ? WORD_SEARCH : STEP_TABLE;
                    end else if (expired) begin
                        next        = CAL_FAIL;
                        next_reason = TIMEOUT;
                    end
                end
                STEP_TABLE: begin
                    if (table_failed) begin
                        next        = CAL_FAIL;
                        next_reason = BAD_COUNT;
                    end else if (table_over) begin
                        next = WORD_SEARCH;
                    end else if (expired) begin
                        next        = CAL_FAIL;
                        next_reason = TIMEOUT;
                    end
                end
                WORD_SEARCH: begin
                    if (word_unreachable && retries == RETRIES) begin
                        next        = CAL_FAIL;
                        next_reason = OUT_OF_RANGE;
                    end else if (word_unreachable) begin
                        next = BAND_SEARCH;
                    end else if (word_looping) begin
                        next = FLL;
                    end else if (expired) begin
                        next        = CAL_FAIL;
                        next_reason = TIMEOUT;
                    end
                end
                FLL: begin
                    if (fll_over) begin
                        next = PHASE_LOCK;
                    end else if (fll_failed || expired) begin
                        next        = CAL_FAIL;
                        next_reason = NO_LOCK;
                    end
                end
                PHASE_LOCK: begin
                    if (lock_reached) begin
                        next = TRACKING;
                    end else if (expired) begin
                        next        = CAL_FAIL;
                        next_reason = NO_LOCK;
                    end
                end
                TRACKING:    if (lost) next = BAND_SEARCH;
                default:     next = state;
            endcase
        end
    end

    // STATE REGISTER
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= IDLE;
            entry       <= 1'b0;
            timer       <= '0;
            reason      <= '0;
            fail_state  <= '0;
            hold        <= 1'b0;
            table_valid <= 1'b0;
            retries     <= '0;
        end else begin
            state <= next;
            entry <= next != state || restart;
            timer <= (next != state || restart) ? '0 : timer + 1'b1;
            hold  <= next == BAND_SEARCH || next == STEP_TABLE || next == WORD_SEARCH || next == FLL;

            if (next == CAL_FAIL && state != CAL_FAIL) begin
                reason     <= next_reason;
                fail_state <= state;
            end else if (next != CAL_FAIL) begin
                reason     <= '0;
                fail_state <= '0;
            end

            // A restart out of WORD_SEARCH also leads to BAND_SEARCH, so it is
            // taken first, or it would count as a retry.
            if (restart || state == BIAS_WAIT || next == TRACKING)
                retries <= '0;
            else if (state == WORD_SEARCH && next == BAND_SEARCH)
                retries <= retries + 1'b1;

            if (next == IDLE)
                table_valid <= 1'b0;
            else if (state == STEP_TABLE && next == WORD_SEARCH)
                table_valid <= 1'b1;
        end
    end

endmodule
