// Final flop bank of pll_logic alone, loaded with either setting of a hand-over on every reference edge.
`timescale 1ns/1ps

module handover_top (
    input  logic        refclk,
    input  logic        rst_n,
    input  logic        second,         // 1: the next edge loads the second setting
    input  logic [9:0]  first_word,
    input  logic [4:0]  first_band,
    input  logic [9:0]  second_word,
    input  logic [4:0]  second_band,
    output logic [9:0]  word,
    output logic [30:0] band_therm
);

    // The integrator holds the accumulator and the band lines, the last flops
    // before the DAC and the bank. Its preset is held asserted, so each edge
    // loads the selected setting exactly as a hand-over loads the drift
    // tracker's preload.
    integrator integrator (
        .clk(refclk), .rst_n, .enable(1'b0), .early(1'b0), .preset(1'b1),
        .preset_word(second ? second_word : first_word),
        .preset_band(second ? second_band : first_band),
        .ki_load(1'b0), .ki_mantissa(4'd1), .ki_exponent(4'd5), .gear(2'd0),
        .word, .band_therm, .at_low(), .at_high()
    );

endmodule
