// Behavioural ring, dividers and reference around pll_logic for the logic testbench.
`timescale 1ns/1fs

module logic_top #(
    parameter int BIAS_CYCLES      = 5000,  // 20 us: the 80 pF pedestal line settles to 0.1% in about 17 us
    parameter int BAND_LOG2        = 8,
    parameter int TABLE_LOG2       = 13,
    parameter int SEARCH_LOG2      = 8,
    parameter int FLL_LOG2         = 6,
    parameter int LOCK_LOG2        = 10,
    parameter int MONITOR_WINDOW   = 1024,
    parameter int REFINE_CYCLES    = 1024
);

    logic        refclk = 1'b0;
    logic        rst_n = 1'b0;
    logic        early = 1'b0;
    logic [7:0]  reg_address = '0;
    logic        reg_write = 1'b0;
    logic [31:0] reg_write_data = '0;
    logic        divclk = 1'b0;
    logic        div8 = 1'b0;

    // PLANT CONTROLS
    // The ring's period in ns, set by the testbench for every reference cycle
    // or whenever the word or band changes. The divider divides it by the N of
    // the logic's own program outputs.
    real  ring_period     = 0.25;
    logic ring_running    = 1'b1;
    logic divider_running = 1'b1;
    logic div8_running    = 1'b1;

    logic [31:0] reg_read_data;
    logic [9:0]  word;
    logic [30:0] band_therm;
    logic [3:0]  divider_p;
    logic        divider_s;
    logic        hold, boost, cal_fail, locked, monitor_flag;
    int          divide;

    assign divide = 2 * divider_p + divider_s;

    always #2 refclk = ~refclk;

    // Before reset reaches the program flops, divide is 0 and the divider waits
    always begin
        if (ring_running && divider_running && divide > 0) begin
            #(ring_period * divide / 2.0) divclk = ~divclk;
        end else begin
            divclk = 1'b0;
            #1;
        end
    end

    always begin
        if (ring_running && div8_running) begin
            #(ring_period * 4.0) div8 = ~div8;
        end else begin
            div8 = 1'b0;
            #1;
        end
    end

    // PROGRAM CHECK
    // P and S may move only on an edge at which hold was asserted before it.
    int         program_errors = 0;
    logic [4:0] program_last = 5'd16;
    logic       hold_last = 1'b0;

    always @(posedge refclk) begin
        if (rst_n && {divider_p, divider_s} != program_last && !hold_last)
            program_errors++;
        program_last = {divider_p, divider_s};
        hold_last    = hold;
    end

    pll_logic #(
        .BIAS_CYCLES(BIAS_CYCLES), .BAND_LOG2(BAND_LOG2), .TABLE_LOG2(TABLE_LOG2),
        .SEARCH_LOG2(SEARCH_LOG2), .FLL_LOG2(FLL_LOG2),
        .LOCK_LOG2(LOCK_LOG2), .MONITOR_WINDOW(MONITOR_WINDOW), .REFINE_CYCLES(REFINE_CYCLES)
    ) logic_under_test (
        .refclk, .rst_n, .divclk, .div8, .early,
        .reg_address, .reg_write, .reg_write_data, .reg_read_data,
        .word, .band_therm, .hold, .boost, .divider_p, .divider_s, .cal_fail, .locked, .monitor_flag
    );

endmodule
