// Window counts of the divided clocks after a settling gap.
`timescale 1ns/1ps

module frequency_counter #(
    parameter int SETTLE = 8                // cycles for the final flops, DAC and synchroniser
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,              // restarts the gap and the window
    input  logic [3:0]  length_log2,        // window of 2^length_log2 reference cycles
    input  logic [15:0] divclk_now,
    input  logic [15:0] div8_now,
    output logic        done,
    output logic [15:0] divclk_count,
    output logic [15:0] div8_count
);

    logic        busy, counting;
    logic [13:0] cycle;
    logic [15:0] divclk_start, div8_start;
    logic [13:0] last;

    assign last = 14'((15'd1 << length_log2) - 15'd1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy         <= 1'b0;
            counting     <= 1'b0;
            cycle        <= '0;
            divclk_start <= '0;
            div8_start   <= '0;
            divclk_count <= '0;
            div8_count   <= '0;
            done         <= 1'b0;
        end else begin
            done <= 1'b0;
            if (start) begin
                busy     <= 1'b1;
                counting <= 1'b0;
                cycle    <= '0;
            end else if (busy && !counting) begin
                cycle <= cycle + 1'b1;
                if (cycle == 14'(SETTLE - 1)) begin
                    counting     <= 1'b1;
                    cycle        <= '0;
                    divclk_start <= divclk_now;
                    div8_start   <= div8_now;
                end
            end else if (busy) begin
                cycle <= cycle + 1'b1;
                if (cycle == last) begin
                    busy         <= 1'b0;
                    counting     <= 1'b0;
                    done         <= 1'b1;
                    divclk_count <= divclk_now - divclk_start;
                    div8_count   <= div8_now - div8_start;
                end
            end
        end
    end

endmodule
