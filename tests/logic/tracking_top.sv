// Integral path in tracking, with the table's storage, for the comparison with the model's copy.
`timescale 1ns/1ps

module tracking_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        early,
    input  logic        start,              // presets start_word and start_band
    input  logic [9:0]  start_word,
    input  logic [4:0]  start_band,
    input  logic        ki_load,
    input  logic [3:0]  ki_mantissa,
    input  logic [3:0]  ki_exponent,
    input  logic        load,               // writes load_word into one table entry
    input  logic        load_up,
    input  logic [4:0]  load_band,
    input  logic [9:0]  load_word,
    output logic [9:0]  word,
    output logic [30:0] band_therm,
    output logic [4:0]  band
);

    logic       at_low, at_high, handover;
    logic [9:0] up_entry, down_entry, handover_word, refine_word, unused_word, unused_entry;
    logic [4:0] handover_band, refine_band, unused_band;
    logic       refine_write, refine_up, unused_done, unused_start;
    logic [1:0] gear;
    logic       boost;

    drift_tracker drift_tracker (
        .clk, .rst_n, .run, .word, .band, .at_low, .at_high, .up_entry, .down_entry, .handover,
        .preset_word(handover_word), .preset_band(handover_band),
        .refine_write, .refine_up, .refine_band, .refine_word, .gear, .boost
    );

    step_table step_table (
        .clk, .rst_n, .run(1'b0), .entry(1'b0), .count_start(unused_start), .count_done(1'b0), .div8_count(16'd0),
        .word(unused_word), .band(unused_band), .done(unused_done),
        .refine_write(load || refine_write), .refine_up(load ? load_up : refine_up),
        .refine_band(load ? load_band : refine_band), .refine_word(load ? load_word : refine_word),
        .current_band(band), .up_entry, .down_entry, .read_up(1'b0), .read_band(5'd0), .read_entry(unused_entry)
    );

    integrator integrator (
        .clk, .rst_n, .enable(run), .early, .preset(start || handover),
        .preset_word(start ? start_word : handover_word), .preset_band(start ? start_band : handover_band),
        .ki_load, .ki_mantissa, .ki_exponent, .gear, .word, .band_therm, .at_low, .at_high
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            band <= 5'd16;
        else if (start)
            band <= start_band;
        else if (handover)
            band <= handover_band;
    end

endmodule
