// Band hand-over at either end of the word range, with the preload and the entry refinement.
`timescale 1ns/1ps

module drift_tracker #(
    parameter int HOLDOFF = 64,
    parameter int REFINE  = 1024
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       run,
    input  logic [9:0] word,
    input  logic [4:0] band,
    input  logic       at_low,
    input  logic       at_high,
    input  logic [9:0] up_entry,
    input  logic [9:0] down_entry,
    output logic       handover,
    output logic [9:0] preset_word,
    output logic [4:0] preset_band,
    output logic       refine_write,
    output logic       refine_up,
    output logic [4:0] refine_band,
    output logic [9:0] refine_word,
    output logic [1:0] gear              // 3, 2, 1: 8, 4, 1 LSB a decision after a hand-over
);

    localparam logic [4:0] SLOWEST = 5'd31;

    logic [6:0]  holdoff;
    logic [12:0] countdown;
    logic        pending;
    logic        up, down;

    // HAND-OVER
    assign up          = run && holdoff == 0 && at_high && band != 5'd0;
    assign down        = run && holdoff == 0 && at_low && band != SLOWEST;
    assign handover    = up || down;
    assign preset_word = up ? up_entry : down_entry;
    assign preset_band = up ? band - 1'b1 : band + 1'b1;

    // GEAR
    // A stale entry leaves the ring a few MHz off, which Ki alone takes hundreds of cycles to
    // take up, so the word moves in whole LSB for the first 32 cycles of the hold-off.
    always_comb begin
        if (!run)
            gear = 2'd0;
        else if (holdoff >= 7'(HOLDOFF - 3))
            gear = 2'd3;
        else if (holdoff >= 7'(HOLDOFF - 16))
            gear = 2'd2;
        else if (holdoff >= 7'(HOLDOFF - 32))
            gear = 2'd1;
        else
            gear = 2'd0;
    end

    // REFINEMENT
    assign refine_write = pending && countdown == 0;
    assign refine_word  = word;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            holdoff     <= '0;
            countdown   <= '0;
            pending     <= 1'b0;
            refine_up   <= 1'b0;
            refine_band <= '0;
        end else if (!run) begin
            holdoff   <= '0;
            countdown <= '0;
            pending   <= 1'b0;
        end else if (handover) begin
            holdoff     <= 7'(HOLDOFF - 1);
            countdown   <= 13'(REFINE - 1);
            pending     <= 1'b1;
            refine_up   <= up;
            refine_band <= band;
        end else begin
            if (holdoff != 0)
                holdoff <= holdoff - 1'b1;
            if (refine_write)
                pending <= 1'b0;
            else if (pending)
                countdown <= countdown - 1'b1;
        end
    end

endmodule
