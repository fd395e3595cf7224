// Binary band search at mid-scale, then the two-band bracket and the reach check.
`timescale 1ns/1ps

module band_search #(
    parameter int LENGTH_LOG2 = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        entry,              // first cycle of a new run
    input  logic        override,
    input  logic [4:0]  override_band,
    input  logic [4:0]  n,
    output logic        count_start,
    input  logic        count_done,
    input  logic [15:0] divclk_count,
    input  logic [15:0] div8_count,
    output logic [9:0]  word,
    output logic [4:0]  band,
    output logic        done,
    output logic        fail,
    output logic [2:0]  reason
);

    localparam logic [15:0] TARGET    = 16'(1) << LENGTH_LOG2;
    localparam logic [15:0] DIV8_MIN  = 16'd8;    // fewer div8 edges than this is no oscillation
    localparam logic [4:0]  SLOWEST   = 5'd31;
    localparam logic [2:0]  NO_OSCILLATION  = 3'd1;
    localparam logic [2:0]  DIVIDER_FAILING = 3'd2;
    localparam logic [2:0]  OUT_OF_RANGE    = 3'd3;

    typedef enum logic [2:0] {SEARCH, BRACKET_A, BRACKET_B, FIRST_LOW, FIRST_HIGH,
                              SECOND_LOW, SECOND_HIGH, FINISHED} step_t;

    step_t       step;
    logic        waiting;
    logic [2:0]  bit_index;
    logic [4:0]  code, trial, code_found, lower;
    logic [4:0]  band_a, band_b, first, second;
    logic [15:0] count_a, div8_a, count_low;

    // MEASUREMENT POINT
    logic [4:0] point_band;
    logic [9:0] point_word;

    assign trial      = code | (5'd1 << bit_index);
    assign code_found = (divclk_count >= TARGET) ? trial : code;
    assign lower      = (code_found == SLOWEST) ? SLOWEST - 5'd1 : code_found;

    always_comb begin
        point_word = 10'd512;
        case (step)
            SEARCH:      point_band = trial;
            BRACKET_A:   point_band = band_a;
            BRACKET_B:   point_band = band_b;
            FIRST_LOW:   begin point_band = first;  point_word = 10'd64;  end
            FIRST_HIGH:  begin point_band = first;  point_word = 10'd960; end
            SECOND_LOW:  begin point_band = second; point_word = 10'd64;  end
            SECOND_HIGH: begin point_band = second; point_word = 10'd960; end
            default:     point_band = band;
        endcase
    end

    // OUTCOME OF THE BRACKET
    logic        dead, divider_bad, a_nearer;
    logic [15:0] distance_a, distance_b;

    // Assigned to the function's name, not returned: the stock flow's read_verilog -sv has no return
    function automatic logic divider_low(input logic [15:0] divided, input logic [15:0] ring, input logic [4:0] ratio);
        divider_low = ring >= DIV8_MIN && 21'(divided) * 21'(ratio) < 21'(ring) * 21'd4;
    endfunction

    assign dead        = count_a == 0 && divclk_count == 0 && div8_a < DIV8_MIN && div8_count < DIV8_MIN;
    assign divider_bad = divider_low(count_a, div8_a, n) || divider_low(divclk_count, div8_count, n);
    assign distance_a  = (count_a > TARGET) ? count_a - TARGET : TARGET - count_a;
    assign distance_b  = (divclk_count > TARGET) ? divclk_count - TARGET : TARGET - divclk_count;
    assign a_nearer    = distance_a <= distance_b;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            step        <= SEARCH;
            waiting     <= 1'b0;
            bit_index   <= 3'd4;
            code        <= '0;
            band_a      <= '0;
            band_b      <= '0;
            first       <= '0;
            second      <= '0;
            count_a     <= '0;
            div8_a      <= '0;
            count_low   <= '0;
            count_start <= 1'b0;
            word        <= 10'd512;
            band        <= 5'd16;
            done        <= 1'b0;
            fail        <= 1'b0;
            reason      <= '0;
        end else if (!run || entry) begin
            if (override)
                step <= BRACKET_A;
            else
                step <= SEARCH;
            waiting     <= 1'b0;
            bit_index   <= 3'd4;
            code        <= '0;
            band_a      <= override_band;
            band_b      <= override_band;
            count_start <= 1'b0;
            done        <= 1'b0;
            fail        <= 1'b0;
            reason      <= '0;
        end else begin
            count_start <= 1'b0;
            if (step == FINISHED) begin
                // hold the result
            end else if (!waiting) begin
                band        <= point_band;
                word        <= point_word;
                count_start <= 1'b1;
                waiting     <= 1'b1;
            end else if (count_done) begin
                waiting <= 1'b0;
                case (step)
                    SEARCH: begin
                        code <= code_found;
                        if (bit_index == 0) begin
                            band_a <= lower;
                            band_b <= lower + 1'b1;
                            step   <= BRACKET_A;
                        end else begin
                            bit_index <= bit_index - 1'b1;
                        end
                    end

                    BRACKET_A: begin
                        count_a <= divclk_count;
                        div8_a  <= div8_count;
                        step    <= BRACKET_B;
                    end

                    BRACKET_B: begin
                        if (dead) begin
                            fail   <= 1'b1;
                            reason <= NO_OSCILLATION;
                            step   <= FINISHED;
                        end else if (divider_bad) begin
                            fail   <= 1'b1;
                            reason <= DIVIDER_FAILING;
                            step   <= FINISHED;
                        end else begin
                            first  <= a_nearer ? band_a : band_b;
                            second <= a_nearer ? band_b : band_a;
                            step   <= FIRST_LOW;
                        end
                    end

                    FIRST_LOW, SECOND_LOW: begin
                        count_low <= divclk_count;
                        if (step == FIRST_LOW)
                            step <= FIRST_HIGH;
                        else
                            step <= SECOND_HIGH;
                    end

                    FIRST_HIGH, SECOND_HIGH: begin
                        if (count_low <= TARGET && divclk_count >= TARGET) begin
                            band <= (step == FIRST_HIGH) ? first : second;
                            word <= 10'd512;
                            done <= 1'b1;
                            step <= FINISHED;
                        end else if (step == FIRST_HIGH && first != second) begin
                            step <= SECOND_LOW;
                        end else begin
                            fail   <= 1'b1;
                            reason <= OUT_OF_RANGE;
                            step   <= FINISHED;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
