// Edge counter of a foreign clock, read in the reference domain through a Gray code.
`timescale 1ns/1ps

module gray_counter #(
    parameter int WIDTH = 16
) (
    input  logic             clk,           // reference clock
    input  logic             rst_n,
    input  logic             counted,       // foreign clock whose rising edges are counted
    output logic [WIDTH-1:0] count          // edges so far, two reference cycles late
);

    // FOREIGN DOMAIN
    logic [WIDTH-1:0] edges, edges_next, gray;

    assign edges_next = edges + 1'b1;

    always_ff @(posedge counted or negedge rst_n) begin
        if (!rst_n) begin
            edges <= '0;
            gray  <= '0;
        end else begin
            edges <= edges_next;
            gray  <= edges_next ^ (edges_next >> 1);
        end
    end

    // SYNCHRONISER
    logic [WIDTH-1:0] gray_meta, gray_sync;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar k = 0; k < WIDTH; k++) begin : gray_to_binary
        assign count[k] = ^gray_sync[WIDTH-1:k];
    end

endmodule
