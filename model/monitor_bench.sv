// Behavioural reference and div8 clocks around the monitor, with the div8 period set per window.
`timescale 1fs/1fs

module monitor_bench;

    // CLOCKS
    // The model writes the window after next at each done pulse, and the wrapper takes it on
    // the edge that starts that window (on every edge while run is low), so the div8 period and the early count change on
    // exact window boundaries without Python acting on every edge. Delays are whole
    // femtoseconds because Icarus schedules integer delays about twice as fast as real ones.
    localparam int REF_HALF_FS = 2_000_000;     // 250 MHz

    real         next_div8_period_ns = 2.0;     // written by the model
    int          next_early_count = 512;
    int          div8_half_fs = 1_000_000;      // this window
    int          early_count = 512;
    logic        clk = 1'b0;
    logic        div8 = 1'b0;
    logic        div8_enable = 1'b0;

    always #REF_HALF_FS clk = ~clk;

    initial begin
        wait (div8_enable);
        forever #div8_half_fs div8 = ~div8;
    end

    // MONITOR
    logic               rst_n;                  // driven low by the model, which resets the monitor
    logic               run = 1'b0;
    logic [4:0]         n = 5'd16;
    logic [13:0]        count;
    logic signed [11:0] imbalance;
    logic               miss;
    logic               flag;
    logic               done;
    logic [9:0]         position;

    task automatic take_next;
        div8_half_fs = $rtoi(next_div8_period_ns * 0.5e6 + 0.5);
        early_count  = next_early_count;
    endtask

    always @(posedge clk) begin
        if (!run) begin
            position <= '0;
            take_next();
        end else begin
            position <= position + 10'd1;
            if (position == 10'd1023)
                take_next();
        end
    end

    wire early = run && (position < early_count);

    monitor dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .div8      (div8),
        .early     (early),
        .run       (run),
        .n         (n),
        .count     (count),
        .imbalance (imbalance),
        .miss      (miss),
        .flag      (flag),
        .done      (done)
    );

    // RESULTS
    // A window's results are written one edge after done, when they are settled.
    int results = 0;

    initial begin
        string path;
        if ($value$plusargs("results=%s", path))
            results = $fopen(path, "w");
    end

    always @(posedge clk) begin
        if (done && results != 0) begin
            $fwrite(results, "%0d %0d %0d %0d\n", count, imbalance, miss, flag);
            $fflush(results);
        end
    end

endmodule
