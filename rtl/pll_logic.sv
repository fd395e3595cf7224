// Calibration, integral path, drift tracking, monitor and registers of hopvine-strobe.
`timescale 1ns/1ps

module pll_logic #(
    parameter int BIAS_CYCLES      = 5000,  // 20 us: the 80 pF pedestal line settles to 0.1% in about 17 us
    parameter int BAND_LOG2        = 8,
    parameter int TABLE_LOG2       = 13,
    parameter int SEARCH_LOG2      = 8,
    parameter int FLL_LOG2         = 6,
    parameter int LOCK_LOG2        = 10,
    parameter int MONITOR_WINDOW   = 1024,
    parameter int REFINE_CYCLES    = 1024   // 32 LSB of integral slew at the reset Ki, 2^-5 LSB a cycle
) (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        divclk,
    input  logic        div8,
    input  logic        early,              // retimed sampler decision
    input  logic [7:0]  reg_address,
    input  logic        reg_write,
    input  logic [31:0] reg_write_data,
    output logic [31:0] reg_read_data,
    output logic [9:0]  word,
    output logic [30:0] band_therm,
    output logic        hold,
    output logic        boost,              // the pump's boost leg, after a hand-over
    output logic [3:0]  divider_p,          // N = 2P + S at the divider's p0..p3 and s
    output logic        divider_s,
    output logic        cal_fail,
    output logic        locked,
    output logic        monitor_flag
);

    // TIMEOUTS
    localparam int COUNT_OVERHEAD = 16;
    localparam int FLL_WINDOWS    = 256;
    localparam int BAND_TIMEOUT   = 12 * ((1 << BAND_LOG2) + COUNT_OVERHEAD);
    localparam int TABLE_TIMEOUT  = 126 * ((1 << TABLE_LOG2) + COUNT_OVERHEAD) + 124 * 32 + 1024;
    localparam int WORD_TIMEOUT   = 11 * ((1 << SEARCH_LOG2) + COUNT_OVERHEAD);
    localparam int FLL_TIMEOUT    = (FLL_WINDOWS + 2) << FLL_LOG2;
    localparam int LOCK_TIMEOUT   = 16 << LOCK_LOG2;

    localparam logic [3:0] BAND_SEARCH = 4'd2;
    localparam logic [3:0] STEP_TABLE  = 4'd3;
    localparam logic [3:0] WORD_SEARCH = 4'd4;
    localparam logic [3:0] FLL         = 4'd5;
    localparam logic [3:0] PHASE_LOCK  = 4'd6;
    localparam logic [3:0] TRACKING    = 4'd7;
    localparam logic [3:0] CAL_FAIL    = 4'd8;

    // REGISTERS
    logic        enable, ki_load, override, n_changed;
    logic [4:0]  n, override_band;
    logic [3:0]  ki_mantissa, ki_exponent;
    logic        step_read_up;
    logic [4:0]  step_read_band;
    logic [9:0]  step_entry;
    logic [3:0]  state, fail_state;
    logic [2:0]  reason;
    logic        table_valid;
    logic [4:0]  band;                      // code of the band lines, 0 fastest
    logic [13:0] monitor_count;
    logic signed [11:0] monitor_imbalance;
    logic        monitor_miss, monitor_run;

    registers registers (
        .clk(refclk), .rst_n,
        .address(reg_address), .write(reg_write), .write_data(reg_write_data), .read_data(reg_read_data),
        .enable, .n, .ki_mantissa, .ki_exponent, .ki_load, .override, .override_band, .n_changed,
        .state, .reason, .fail_state, .locked, .table_valid, .band, .word,
        .step_read_up, .step_read_band, .step_entry,
        .monitor_count, .monitor_imbalance, .monitor_flag, .monitor_miss, .monitor_run
    );

    // DIVIDED CLOCK COUNTS
    logic [15:0] divclk_now, div8_now;

    gray_counter divclk_counter (.clk(refclk), .rst_n, .counted(divclk), .count(divclk_now));
    gray_counter div8_counter   (.clk(refclk), .rst_n, .counted(div8),   .count(div8_now));

    logic        count_start, count_done;
    logic [3:0]  count_length_log2;
    logic [15:0] divclk_count, div8_count;

    frequency_counter frequency_counter (
        .clk(refclk), .rst_n, .start(count_start), .length_log2(count_length_log2),
        .divclk_now, .div8_now, .done(count_done), .divclk_count, .div8_count
    );

    // SEQUENCER
    logic entry;
    logic band_done, band_fail;
    logic [2:0] band_reason;
    logic table_done, table_fail;
    logic fll_looping, fll_unreachable, fll_done, fll_fail;
    logic lost;

    sequencer #(
        .BIAS_CYCLES(BIAS_CYCLES), .BAND_TIMEOUT(BAND_TIMEOUT), .TABLE_TIMEOUT(TABLE_TIMEOUT),
        .WORD_TIMEOUT(WORD_TIMEOUT), .FLL_TIMEOUT(FLL_TIMEOUT), .LOCK_TIMEOUT(LOCK_TIMEOUT)
    ) sequencer (
        .clk(refclk), .rst_n, .enable, .n_changed,
        .band_done, .band_fail, .band_reason, .table_done, .table_fail,
        .fll_looping, .fll_unreachable, .fll_done, .fll_fail,
        .locked, .lost, .state, .entry, .reason, .fail_state, .hold, .table_valid
    );

    assign cal_fail = state == CAL_FAIL;

    // BAND SEARCH
    logic        band_start;
    logic [9:0]  band_word;
    logic [4:0]  band_code, found_band;

    band_search #(.LENGTH_LOG2(BAND_LOG2)) band_search (
        .clk(refclk), .rst_n, .run(state == BAND_SEARCH), .entry, .override, .override_band, .n,
        .count_start(band_start), .count_done, .divclk_count, .div8_count,
        .word(band_word), .band(band_code), .done(band_done), .fail(band_fail), .reason(band_reason)
    );

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n)
            found_band <= 5'd16;
        else if (state == BAND_SEARCH && band_done)
            found_band <= band_code;
    end

    // STEP TABLE
    logic        table_start;
    logic [9:0]  table_word, up_entry, down_entry;
    logic [4:0]  table_band;
    logic        refine_write, refine_up;
    logic [4:0]  refine_band;
    logic [9:0]  refine_word;

    step_table #(.LENGTH_LOG2(TABLE_LOG2)) step_table (
        .clk(refclk), .rst_n, .run(state == STEP_TABLE), .entry,
        .count_start(table_start), .count_done, .div8_count,
        .word(table_word), .band(table_band), .done(table_done), .fail(table_fail),
        .refine_write, .refine_up, .refine_band, .refine_word,
        .current_band(band), .up_entry, .down_entry,
        .read_up(step_read_up), .read_band(step_read_band), .read_entry(step_entry)
    );

    // WORD SEARCH AND FLL
    logic       fll_start;
    logic [9:0] fll_word;

    fll #(.SEARCH_LOG2(SEARCH_LOG2), .WINDOW_LOG2(FLL_LOG2), .WINDOW_LIMIT(FLL_WINDOWS)) fll (
        .clk(refclk), .rst_n, .run(state == WORD_SEARCH || state == FLL), .entry(entry && state == WORD_SEARCH),
        .count_start(fll_start), .count_done, .divclk_count, .divclk_now,
        .word(fll_word), .looping(fll_looping), .unreachable(fll_unreachable), .done(fll_done), .fail(fll_fail)
    );

    assign count_start = band_start || table_start || fll_start;

    always_comb begin
        case (state)
            BAND_SEARCH: count_length_log2 = 4'(BAND_LOG2);
            STEP_TABLE:  count_length_log2 = 4'(TABLE_LOG2);
            default:     count_length_log2 = 4'(SEARCH_LOG2);
        endcase
    end

    // DRIFT TRACKING
    logic       at_low, at_high, handover;
    logic [9:0] handover_word;
    logic [1:0] gear;
    logic       boost_next;
    logic [4:0] handover_band;

    drift_tracker #(.REFINE(REFINE_CYCLES)) drift_tracker (
        .clk(refclk), .rst_n, .run(state == TRACKING), .word, .band, .at_low, .at_high,
        .up_entry, .down_entry, .handover, .preset_word(handover_word), .preset_band(handover_band),
        .refine_write, .refine_up, .refine_band, .refine_word, .gear,
        .boost(boost_next)
    );

    // FINAL FLOP BANK
    // The integrator's accumulator and band lines are the last flops before the
    // DAC and the bank, so calibration drives them through its preset.
    logic       calibrating, preset;
    logic [9:0] preset_word;
    logic [4:0] preset_band;

    assign calibrating = state == BAND_SEARCH || state == STEP_TABLE || state == WORD_SEARCH || state == FLL;
    assign preset      = calibrating || handover;

    always_comb begin
        case (state)
            BAND_SEARCH: begin preset_word = band_word;  preset_band = band_code;  end
            STEP_TABLE:  begin preset_word = table_word; preset_band = table_band; end
            WORD_SEARCH,
            FLL:         begin preset_word = fll_word;   preset_band = found_band; end
            default:     begin preset_word = handover_word; preset_band = handover_band; end
        endcase
    end

    integrator integrator (
        .clk(refclk), .rst_n, .enable(state == PHASE_LOCK || state == TRACKING), .early,
        .preset, .preset_word, .preset_band, .ki_load, .ki_mantissa, .ki_exponent, .gear,
        .word, .band_therm, .at_low, .at_high
    );

    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n)
            band <= 5'd16;
        else if (preset)
            band <= preset_band;
    end

    // Boost leaves the bank on the hand-over's edge with the band and word.
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n)
            boost <= 1'b0;
        else
            boost <= boost_next;
    end

    // DIVIDER PROGRAM
    // P and S load only while hold is asserted, so a new N reaches the divider
    // at the start of band search and never while the loop is closed.
    always_ff @(posedge refclk or negedge rst_n) begin
        if (!rst_n) begin
            divider_p <= 4'd8;
            divider_s <= 1'b0;
        end else if (hold) begin
            divider_p <= n[4:1];
            divider_s <= n[0];
        end
    end

    // LOCK AND MONITOR
    lock_detector #(.WINDOW_LOG2(LOCK_LOG2)) lock_detector (
        .clk(refclk), .rst_n, .run(state == PHASE_LOCK || state == TRACKING), .divclk_now, .early,
        .word, .band, .locked, .lost
    );

    assign monitor_run = state == TRACKING;

    monitor #(.WINDOW(MONITOR_WINDOW)) monitor (
        .clk(refclk), .rst_n, .div8, .early, .run(monitor_run), .n,
        .count(monitor_count), .imbalance(monitor_imbalance), .miss(monitor_miss), .flag(monitor_flag),
        .done()
    );

endmodule
