// Lock and loss of lock from divided-clock counts and the early/late balance.
`timescale 1ns/1ps

module lock_detector #(
    parameter int WINDOW_LOG2 = 10
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic [15:0] divclk_now,
    input  logic        early,
    input  logic [9:0]  word,
    input  logic [4:0]  band,
    output logic        locked,
    output logic        lost
);

    localparam logic signed [16:0] WINDOW  = 17'sd1 << WINDOW_LOG2;
    localparam logic signed [16:0] BALANCE = 17'sd1 << (WINDOW_LOG2 - 3);

    logic [WINDOW_LOG2-1:0] cycle;
    logic [15:0]            window_start;
    logic signed [16:0]     balance, balance_last, error;
    logic                   close, far, balanced, stuck;
    logic                   good_before;

    assign error        = $signed({1'b0, 16'(divclk_now - window_start)}) - WINDOW;
    assign balance_last = balance + (early ? 17'sd1 : -17'sd1);
    assign close        = error >= -17'sd1 && error <= 17'sd1;
    assign far          = error >= 17'sd3 || error <= -17'sd3;
    assign balanced     = balance_last >= -BALANCE && balance_last <= BALANCE;
    assign stuck        = (word == 10'd1023 && band == 5'd0) || (word == 10'd0 && band == 5'd31);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle        <= '0;
            window_start <= '0;
            balance      <= '0;
            good_before  <= 1'b0;
            locked       <= 1'b0;
            lost         <= 1'b0;
        end else if (!run) begin
            cycle        <= '0;
            window_start <= divclk_now;
            balance      <= '0;
            good_before  <= 1'b0;
            locked       <= 1'b0;
            lost         <= 1'b0;
        end else begin
            cycle   <= cycle + 1'b1;
            balance <= balance_last;
            if (locked && stuck)
                lost <= 1'b1;
            if (&cycle) begin
                window_start <= divclk_now;
                balance      <= '0;
                good_before  <= close && balanced;
                if (good_before && close && balanced)
                    locked <= 1'b1;
                if (locked && far)
                    lost <= 1'b1;
            end
        end
    end

endmodule
