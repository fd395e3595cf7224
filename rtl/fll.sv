// Word search by count, then the frequency loop on the count error.
`timescale 1ns/1ps

module fll #(
    parameter int SEARCH_LOG2  = 8,
    parameter int WINDOW_LOG2  = 6,
    parameter int GAIN_LOG2    = 5,         // word LSB moved per count of error
    parameter int WINDOW_LIMIT = 256        // windows before the loop gives up
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        entry,
    output logic        count_start,
    input  logic        count_done,
    input  logic [15:0] divclk_count,
    input  logic [15:0] divclk_now,
    output logic [9:0]  word,
    output logic        looping,            // word search finished, loop running
    output logic        unreachable,        // search ended outside words 64 to 959
    output logic        done,
    output logic        fail
);

    localparam logic [15:0] SEARCH_TARGET = 16'(1) << SEARCH_LOG2;
    localparam logic signed [16:0] WINDOW = 17'sd1 << WINDOW_LOG2;

    logic        waiting;
    logic [3:0]  bit_index;
    logic [9:0]  found, trial;
    logic [WINDOW_LOG2-1:0] cycle;
    logic [15:0] window_start;
    logic [8:0]  windows;
    logic [1:0]  quiet;

    logic [9:0] landed;

    assign trial  = found | (10'd1 << bit_index);
    assign landed = (divclk_count <= SEARCH_TARGET) ? trial : found;

    // LOOP ARITHMETIC
    logic signed [16:0] error;
    logic signed [27:0] corrected;
    logic               settled;

    assign error     = $signed({1'b0, 16'(divclk_now - window_start)}) - WINDOW;
    assign corrected = 28'sd0 + $signed({1'b0, word}) - (28'(error) <<< GAIN_LOG2);
    assign settled     = error >= -17'sd1 && error <= 17'sd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            waiting      <= 1'b0;
            bit_index    <= 4'd9;
            found        <= '0;
            cycle        <= '0;
            window_start <= '0;
            windows      <= '0;
            quiet        <= '0;
            count_start  <= 1'b0;
            word         <= 10'd512;
            looping      <= 1'b0;
            unreachable  <= 1'b0;
            done         <= 1'b0;
            fail         <= 1'b0;
        end else if (!run || entry) begin
            waiting     <= 1'b0;
            bit_index   <= 4'd9;
            found       <= '0;
            windows     <= '0;
            quiet       <= '0;
            count_start <= 1'b0;
            looping     <= 1'b0;
            unreachable <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
        end else if (unreachable) begin
            count_start <= 1'b0;
        end else if (!looping) begin
            count_start <= 1'b0;
            if (!waiting) begin
                word        <= trial;
                count_start <= 1'b1;
                waiting     <= 1'b1;
            end else if (count_done) begin
                waiting <= 1'b0;
                if (divclk_count <= SEARCH_TARGET)
                    found <= trial;
                if (bit_index == 0) begin
                    word         <= landed;
                    looping      <= landed >= 10'd64 && landed < 10'd960;
                    unreachable  <= landed < 10'd64 || landed >= 10'd960;
                    cycle        <= '0;
                    window_start <= divclk_now;
                end else begin
                    bit_index <= bit_index - 1'b1;
                end
            end
        end else if (!done && !fail) begin
            cycle <= cycle + 1'b1;
            if (&cycle) begin
                window_start <= divclk_now;
                windows      <= windows + 1'b1;
                if (corrected < 0)
                    word <= '0;
                else if (corrected > 28'sd1023)
                    word <= 10'd1023;
                else
                    word <= corrected[9:0];
                quiet <= settled ? quiet + 1'b1 : 2'd0;
                if (settled && quiet == 2'd1)
                    done <= 1'b1;
                else if (windows == 9'(WINDOW_LIMIT - 1))
                    fail <= 1'b1;
            end
        end
    end

endmodule
