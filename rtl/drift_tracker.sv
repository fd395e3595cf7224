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
    output logic [1:0] gear,             // 3, 2, 1: 1, 1/2, 1/4 LSB a decision through the hold-off
    output logic       boost             // the pump's boost leg, through the hold-off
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

    // GEAR AND BOOST
    // A stale entry leaves the ring a few MHz off. Through the hold-off the pump runs at three
    // times its current, which cuts the phase error that a frequency error holds by three, and the
    // word moves one LSB a decision to take the error up. Larger steps kick on their own. The step
    // then falls to 1/2 and 1/4 LSB, so that the word sits within a fraction of an LSB when the
    // boost ends and its last error is not tripled.
    always_comb begin
        if (!run || holdoff == 0)
            gear = 2'd0;
        else if (holdoff >= 7'(HOLDOFF - 32))
            gear = 2'd3;
        else if (holdoff >= 7'(HOLDOFF - 48))
            gear = 2'd2;
        else
            gear = 2'd1;
    end

    assign boost = run && (handover || holdoff > 7'd2);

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
