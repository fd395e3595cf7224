// Host register port, synchronous to the reference clock.
`timescale 1ns/1ps

module registers (
    input  logic               clk,
    input  logic               rst_n,
    input  logic [7:0]         address,
    input  logic               write,
    input  logic [31:0]        write_data,
    output logic [31:0]        read_data,         // one cycle after the address

    output logic               enable,
    output logic [4:0]         n,
    output logic [3:0]         ki_mantissa,
    output logic [3:0]         ki_exponent,
    output logic               ki_load,
    output logic               override,
    output logic [4:0]         override_band,
    output logic               n_changed,

    input  logic [3:0]         state,
    input  logic [2:0]         reason,
    input  logic [3:0]         fail_state,
    input  logic               locked,
    input  logic               table_valid,
    input  logic [4:0]         band,
    input  logic [9:0]         word,
    output logic               step_read_up,
    output logic [4:0]         step_read_band,
    input  logic [9:0]         step_entry,
    input  logic [13:0]        monitor_count,
    input  logic signed [11:0] monitor_imbalance,
    input  logic               monitor_flag,
    input  logic               monitor_miss,
    input  logic               monitor_run
);

    // ADDRESS MAP
    localparam logic [7:0] CTRL          = 8'h00;
    localparam logic [7:0] STATUS        = 8'h01;
    localparam logic [7:0] BAND          = 8'h02;
    localparam logic [7:0] WORD          = 8'h03;
    localparam logic [7:0] MON_COUNT     = 8'h04;
    localparam logic [7:0] MON_IMBALANCE = 8'h05;
    localparam logic [7:0] MON_FLAGS     = 8'h06;
    localparam logic [2:0] STEP_UP       = 3'b010;      // 0x40 + band
    localparam logic [2:0] STEP_DOWN     = 3'b011;      // 0x60 + band

    localparam logic [1:0] N_OUT_OF_RANGE = 2'd1;
    localparam logic [1:0] KI_ZERO        = 2'd2;
    localparam logic [1:0] READ_ONLY      = 2'd3;

    logic [1:0]  refused;
    logic [4:0]  n_new;
    logic        n_bad, ki_bad;
    logic [31:0] ctrl, status;

    // N and Ki are checked only in a write that enables, so that CTRL = 0 always
    // disables. A Ki mantissa of 0 would leave the loop with no integral path.
    assign n_new    = write_data[5:1];
    assign n_bad    = write_data[0] && (n_new < 5'd10 || n_new > 5'd16);
    assign ki_bad   = write_data[0] && write_data[9:6] == 4'd0;
    assign ctrl     = {12'd0, override_band, override, ki_exponent, ki_mantissa, n, enable};
    assign status   = {16'd0, fail_state, table_valid, locked, 1'b0, refused, reason, state};

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable        <= 1'b0;
            n             <= 5'd16;
            ki_mantissa   <= 4'd1;
            ki_exponent   <= 4'd5;
            override      <= 1'b0;
            override_band <= '0;
            ki_load       <= 1'b0;
            n_changed     <= 1'b0;
            refused       <= '0;
        end else begin
            ki_load   <= 1'b0;
            n_changed <= 1'b0;
            if (write && address != CTRL) begin
                refused <= READ_ONLY;
            end else if (write && n_bad) begin
                refused <= N_OUT_OF_RANGE;
            end else if (write && ki_bad) begin
                refused <= KI_ZERO;
            end else if (write) begin
                refused       <= '0;
                enable        <= write_data[0];
                n             <= n_new;
                ki_mantissa   <= write_data[9:6];
                ki_exponent   <= write_data[13:10];
                override      <= write_data[14];
                override_band <= write_data[19:15];
                ki_load       <= 1'b1;
                n_changed     <= n_new != n;
            end
        end
    end

    // READS
    assign step_read_up   = address[7:5] == STEP_UP;
    assign step_read_band = address[4:0];

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_data <= '0;
        end else begin
            case (address)
                CTRL:          read_data <= ctrl;
                STATUS:        read_data <= status;
                BAND:          read_data <= 32'(band);
                WORD:          read_data <= 32'(word);
                MON_COUNT:     read_data <= 32'(monitor_count);
                MON_IMBALANCE: read_data <= 32'(monitor_imbalance);
                MON_FLAGS:     read_data <= {29'd0, monitor_run, monitor_miss, monitor_flag};
                default: begin
                    if (address[7:5] == STEP_UP || address[7:5] == STEP_DOWN)
                        read_data <= 32'(step_entry);
                    else
                        read_data <= '0;
                end
            endcase
        end
    end

endmodule
