// Behavioural reference and div8 clocks around the monitor, with the div8 period set per window.
`timescale 1fs/1fs

module monitor_bench #(
    parameter int WINDOWS = 1
);

    // WINDOW TABLE
    // The model writes one line a window (div8 period in ns, early decisions) before the run.
    // The wrapper steps through it on the monitor's own window edges and writes count,
    // imbalance, miss and flag a line a window, so Python takes no part while it runs.
    real div8_period_ns [WINDOWS];
    int  early_count [WINDOWS];
    int  results = 0;

    initial begin
        string path;
        int    table_file, fields;
        if (!$value$plusargs("windows=%s", path))
            $fatal(1, "no +windows= table");
        table_file = $fopen(path, "r");
        if (table_file == 0)
            $fatal(1, "cannot open %s", path);
        for (int k = 0; k < WINDOWS; k++) begin
            fields = $fscanf(table_file, "%f %d\n", div8_period_ns[k], early_count[k]);
            if (fields != 2)
                $fatal(1, "window table line %0d unreadable", k + 1);
        end
        $fclose(table_file);
        if (!$value$plusargs("results=%s", path))
            $fatal(1, "no +results= file");
        results = $fopen(path, "w");
    end

    // CLOCKS
    // Delays are whole femtoseconds because Icarus schedules integer delays about twice as
    // fast as real ones.
    localparam int REF_HALF_FS = 2_000_000;     // 250 MHz

    logic clk = 1'b0;
    logic div8 = 1'b0;
    logic div8_enable = 1'b0;
    int   div8_half_fs = 1_000_000;

    always #REF_HALF_FS clk = ~clk;

    initial begin
        wait (div8_enable);
        forever #div8_half_fs div8 = ~div8;
    end

    // MONITOR
    logic               rst_n;                  // driven low by the model, which resets the monitor
    logic               run = 1'b0;
    logic [4:0]         n = 5'd16;
    logic               early = 1'b0;
    logic [13:0]        count;
    logic signed [11:0] imbalance;
    logic               miss;
    logic               flag;
    logic               done;
    logic               finished = 1'b0;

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

    // WINDOW SEQUENCE
    // A window starts when run rises (a falling clk edge) and again at each rising edge of
    // done, just after the monitor has sampled early on the closing edge. early is high for
    // the window's first early_count samples and is dropped by one delayed assignment half a
    // cycle before the next sample, so that no process runs on every clk edge.
    int window = 0;
    int written = 0;

    task automatic start_window(input int index, input longint drop_fs);
        if (index < WINDOWS) begin
            div8_half_fs = $rtoi(div8_period_ns[index] * 0.5e6 + 0.5);
            early = early_count[index] > 0;
            if (early_count[index] > 0 && early_count[index] < 1024)
                early <= #(drop_fs + longint'(early_count[index]) * 2 * REF_HALF_FS) 1'b0;
        end
    endtask

    initial begin
        wait (div8_enable);
        div8_half_fs = $rtoi(div8_period_ns[0] * 0.5e6 + 0.5);
    end

    always @(posedge run)
        start_window(0, 0);

    always @(posedge done) begin
        window = window + 1;
        start_window(window, REF_HALF_FS);
    end

    // Results are settled by the time done falls. The fall from unknown at reset is no window.
    always @(negedge done) if (window > written) begin
        $fwrite(results, "%0d %0d %0d %0d\n", count, imbalance, miss, flag);
        written = written + 1;
        if (written == WINDOWS) begin
            $fclose(results);
            finished = 1'b1;
        end
    end

endmodule
