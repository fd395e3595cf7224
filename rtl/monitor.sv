// Frequency and early/late monitor over windows of reference cycles.
`timescale 1ns/1ps

module monitor #(
    parameter int WINDOW = 1024,
    parameter int TOLERANCE = 3
) (
    // Ports: clk and rst_n are the reference clock and its asynchronous reset.
    // div8 is the ring divided by 8, counted in its own domain. early is the
    // retimed sampler decision, counted on every clk edge. run low clears the
    // counts and the flag and holds the window at its start. n is the divide
    // ratio (10 to 16). count and imbalance (early minus late) hold the last
    // window's results from the edge where done pulses. miss says that window
    // was off by more than TOLERANCE from 128 n, and flag keeps it until run
    // falls.
    input  logic               clk,
    input  logic               rst_n,
    input  logic               div8,
    input  logic               early,
    input  logic               run,
    input  logic [4:0]         n,
    output logic [13:0]        count,
    output logic signed [11:0] imbalance,
    output logic               miss,
    output logic               flag,
    output logic               done
);

    localparam int CYCLE_BITS = $clog2(WINDOW);

    // DIV8 DOMAIN
    logic [13:0] edges;
    logic [13:0] edges_gray;

    always_ff @(posedge div8 or negedge rst_n) begin
        if (!rst_n) begin
            edges      <= '0;
            edges_gray <= '0;
        end else begin
            edges      <= edges + 14'd1;
            edges_gray <= (edges + 14'd1) ^ ((edges + 14'd1) >> 1);
        end
    end

    // SYNCHRONISER
    logic [13:0] gray_meta, gray_sync, edges_now;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
        end else begin
            gray_meta <= edges_gray;
            gray_sync <= gray_meta;
        end
    end

    for (genvar k = 0; k < 14; k++) begin : gray_to_binary
        assign edges_now[k] = ^gray_sync[13:k];
    end

    // WINDOW
    logic [CYCLE_BITS-1:0] cycle;
    logic [13:0]           edges_start;
    logic signed [11:0]    balance;
    logic                  last;
    logic [13:0]           window_count;
    logic [13:0]           target;
    logic                  off;

    assign last         = cycle == CYCLE_BITS'(WINDOW - 1);
    assign window_count = edges_now - edges_start;
    assign target       = {n, 7'd0};
    assign off          = (window_count > target + 14'(TOLERANCE)) || (window_count + 14'(TOLERANCE) < target);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= '0;
            edges_start <= '0;
            balance     <= '0;
            count       <= '0;
            imbalance   <= '0;
            miss        <= 1'b0;
            flag        <= 1'b0;
            done        <= 1'b0;
        end else if (!run) begin
            cycle       <= '0;
            edges_start <= edges_now;
            balance     <= '0;
            count       <= '0;
            imbalance   <= '0;
            miss        <= 1'b0;
            flag        <= 1'b0;
            done        <= 1'b0;
        end else begin
            done <= last;
            if (last) begin
                cycle       <= '0;
                edges_start <= edges_now;
                balance     <= '0;
                count       <= window_count;
                imbalance   <= balance + (early ? 12'sd1 : -12'sd1);
                miss        <= off;
                flag        <= flag | off;
            end else begin
                cycle   <= cycle + 1'b1;
                balance <= balance + (early ? 12'sd1 : -12'sd1);
            end
        end
    end

endmodule
