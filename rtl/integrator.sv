// Integral-path accumulator of the bang-bang loop, with the band register.
`timescale 1ns/1ps

module integrator (
    input  logic        clk,            // reference clock, 250 MHz
    input  logic        rst_n,
    input  logic        enable,
    input  logic        early,          // 1: divided clock led, so the word steps down
    input  logic        preset,
    input  logic [9:0]  preset_word,
    input  logic [4:0]  preset_band,
    input  logic        ki_load,
    input  logic [3:0]  ki_mantissa,
    input  logic [3:0]  ki_exponent,
    input  logic [1:0]  gear,           // from drift_tracker, 0 outside a hand-over's hold-off
    output logic [9:0]  word,
    output logic [30:0] band_therm,
    output logic        at_low,
    output logic        at_high
);

    // FORMAT
    // Nine fraction bits are carried so that the finest gain, an odd mantissa
    // at exponent 9, stays exact. With exponents up to 8 the word sequence is
    // the same as with eight fraction bits.
    localparam int INTEGER_BITS  = 10;
    localparam int FRACTION_BITS = 9;
    localparam int WIDTH         = INTEGER_BITS + FRACTION_BITS;
    localparam int STEP_BITS     = 11;             // 15 shifted left by 7

    localparam logic [WIDTH-1:0] FULL_SCALE = '1;
    localparam logic [WIDTH-1:0] RESET_ACCUMULATOR = WIDTH'(512) << FRACTION_BITS;  // mid-scale
    localparam logic [30:0]      RESET_BAND = 31'h0000_ffff;   // band code 16

    localparam logic [3:0] EXPONENT_MIN = 4'd2;
    localparam logic [3:0] EXPONENT_MAX = 4'd9;
    localparam logic [STEP_BITS-1:0] RESET_STEP = STEP_BITS'(1) << (FRACTION_BITS - 5);

    logic [WIDTH-1:0]     accumulator;
    logic [WIDTH-1:0]     accumulator_next;
    logic [STEP_BITS-1:0] step;

    // GAIN REGISTER
    // An exponent outside 2 to 9 is clamped to the nearer end.
    logic [3:0]           exponent;
    logic [STEP_BITS-1:0] step_next;

    always_comb begin
        if (ki_exponent < EXPONENT_MIN)
            exponent = EXPONENT_MIN;
        else if (ki_exponent > EXPONENT_MAX)
            exponent = EXPONENT_MAX;
        else
            exponent = ki_exponent;
        step_next = STEP_BITS'(ki_mantissa) << (4'(FRACTION_BITS) - exponent);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            step <= RESET_STEP;
        else if (ki_load)
            step <= step_next;
    end

    // ACCUMULATE AND SATURATE
    logic             carry;
    logic [WIDTH-1:0] sum;
    logic [WIDTH-1:0] applied;

    always_comb begin
        case (gear)
            2'd3:    applied = WIDTH'(1) << FRACTION_BITS;
            2'd2:    applied = WIDTH'(1) << (FRACTION_BITS - 1);
            2'd1:    applied = WIDTH'(1) << (FRACTION_BITS - 2);
            default: applied = WIDTH'(step);
        endcase
    end

    assign {carry, sum} = {1'b0, accumulator} + {1'b0, applied};

    always_comb begin
        accumulator_next = accumulator;
        if (preset)
            accumulator_next = {preset_word, {FRACTION_BITS{1'b0}}};
        else if (enable && early)
            accumulator_next = (accumulator < applied) ? '0 : accumulator - applied;
        else if (enable)
            accumulator_next = carry ? FULL_SCALE : sum;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            accumulator <= RESET_ACCUMULATOR;
            at_low      <= 1'b0;
            at_high     <= 1'b0;
        end else begin
            accumulator <= accumulator_next;
            at_low      <= accumulator_next[WIDTH-1 -: 4] == 4'b0000;  // below 64
            at_high     <= accumulator_next[WIDTH-1 -: 4] == 4'b1111;  // 960 and above
        end
    end

    assign word = accumulator[WIDTH-1:FRACTION_BITS];

    // BAND REGISTER
    // The band lines are flops themselves, not a decode of a band code, so
    // that every unit of the bank switches on the same reference edge.
    logic [30:0] band_preset;

    always_comb begin
        for (int k = 0; k < 31; k++)
            band_preset[k] = 5'(k) < preset_band;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            band_therm <= RESET_BAND;
        else if (preset)
            band_therm <= band_preset;
    end

endmodule
