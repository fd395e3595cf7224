// Band-step table of both directions, measured by counting and refined in tracking.
`timescale 1ns/1ps

module step_table #(
    parameter int LENGTH_LOG2 = 13
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,
    input  logic        entry,
    output logic        count_start,
    input  logic        count_done,
    input  logic [15:0] div8_count,
    output logic [9:0]  word,
    output logic [4:0]  band,
    output logic        done,
    output logic        fail,               // a count below its minimum or a flat band

    input  logic        refine_write,
    input  logic        refine_up,
    input  logic [4:0]  refine_band,
    input  logic [9:0]  refine_word,

    input  logic [4:0]  current_band,
    output logic [9:0]  up_entry,           // step_up[current_band]
    output logic [9:0]  down_entry,         // step_down[current_band]
    input  logic        read_up,
    input  logic [4:0]  read_band,
    output logic [9:0]  read_entry
);

    localparam logic [4:0]  LAST_PAIR = 5'd30;
    localparam logic [9:0]  WORD_LOW  = 10'd64;
    localparam logic [9:0]  WORD_HIGH = 10'd960;
    localparam int          SPAN      = 896;         // WORD_HIGH - WORD_LOW
    localparam int          BITS      = 26;          // dividend of a count difference times SPAN
    localparam logic [15:0] DIV8_MIN  = 16'(1) << (LENGTH_LOG2 - 3);  // a ring at 250 MHz

    // STORAGE
    // step_up[0] and step_down[31] have no band to go to and stay at zero.
    logic [9:0] up_table [32];
    logic [9:0] down_table [32];

    assign up_entry   = up_table[current_band];
    assign down_entry = down_table[current_band];
    assign read_entry = read_up ? up_table[read_band] : down_table[read_band];

    // SEQUENCE
    // Every band is counted at words 64 and 960. An entry is first interpolated
    // between the two counts of the band it lands in, then counted once at that
    // word and corrected along the same slope. A count below DIV8_MIN, or a band
    // whose count does not rise from word 64 to 960, ends the table as failed,
    // so a dead div8 or DAC cannot leave a table of flat entries marked valid.
    // The minimum sits well below the slowest band of a slow part (about
    // 0.92 GHz at word 64), so it catches a stopped div8 and not a slow ring.
    typedef enum logic [3:0] {LOW_FIRST, HIGH_FIRST, LOW_NEXT, HIGH_NEXT, UP_GUESS, UP_COUNT, UP_FIX,
                              DOWN_GUESS, DOWN_COUNT, DOWN_FIX, FINISHED, FAILED} step_t;

    step_t       step;
    logic        waiting;
    logic [4:0]  pair;
    logic [15:0] low_a, high_a, low_b, high_b;      // counts of bands pair and pair + 1
    logic [15:0] trial_count;
    logic [9:0]  guess;

    // INTERPOLATION
    typedef enum logic [1:0] {SETUP, DIVIDE, RESULT} phase_t;

    phase_t             phase;
    logic [15:0]        target, from;
    logic [15:0]        slope_low, slope_high;
    logic [9:0]         base;
    logic signed [17:0] difference;
    logic [BITS-1:0]    dividend;
    logic [16:0]        divisor;
    logic [BITS-1:0]    quotient;
    logic [BITS:0]      remainder, shifted;
    logic [4:0]         bit_index;
    logic               negative;
    logic signed [BITS+1:0] moved;
    logic [9:0]         landed;

    always_comb begin
        case (step)
            UP_GUESS:   begin target = high_b; from = low_a;       base = WORD_LOW; end
            UP_FIX:     begin target = high_b; from = trial_count; base = guess;    end
            DOWN_GUESS: begin target = low_a;  from = low_b;       base = WORD_LOW; end
            default:    begin target = low_a;  from = trial_count; base = guess;    end
        endcase
        if (step == UP_GUESS || step == UP_FIX) begin
            slope_low  = low_a;
            slope_high = high_a;
        end else begin
            slope_low  = low_b;
            slope_high = high_b;
        end
    end

    assign difference = $signed({2'b0, target}) - $signed({2'b0, from});
    assign shifted    = {remainder[BITS-1:0], dividend[bit_index]};
    assign moved      = $signed({2'b0, base}) + (negative ? -$signed({2'b0, quotient}) : $signed({2'b0, quotient}));
    assign landed     = moved < 0 ? 10'd0 : (moved > 1023 ? 10'd1023 : moved[9:0]);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            for (int b = 0; b < 32; b++) begin
                up_table[b]   <= '0;
                down_table[b] <= '0;
            end
            step          <= LOW_FIRST;
            waiting       <= 1'b0;
            pair          <= '0;
            low_a         <= '0;
            high_a        <= '0;
            low_b         <= '0;
            high_b        <= '0;
            trial_count   <= '0;
            guess         <= '0;
            phase         <= SETUP;
            dividend      <= '0;
            divisor       <= '0;
            quotient      <= '0;
            remainder     <= '0;
            bit_index     <= '0;
            negative      <= 1'b0;
            count_start   <= 1'b0;
            word          <= 10'd512;
            band          <= 5'd16;
            done          <= 1'b0;
            fail          <= 1'b0;
        end else if (!run || entry) begin
            step          <= LOW_FIRST;
            waiting       <= 1'b0;
            pair          <= '0;
            phase         <= SETUP;
            count_start   <= 1'b0;
            done          <= 1'b0;
            fail          <= 1'b0;
            if (refine_write) begin
                if (refine_up)
                    up_table[refine_band] <= refine_word;
                else
                    down_table[refine_band] <= refine_word;
            end
        end else begin
            count_start <= 1'b0;
            case (step)
                FINISHED: done <= 1'b1;
                FAILED:   fail <= 1'b1;

                // Counts at a fixed point or at the interpolated word
                LOW_FIRST, HIGH_FIRST, LOW_NEXT, HIGH_NEXT, UP_COUNT, DOWN_COUNT: begin
                    if (!waiting) begin
                        case (step)
                            LOW_FIRST:  begin band <= pair;        word <= WORD_LOW;  end
                            HIGH_FIRST: begin band <= pair;        word <= WORD_HIGH; end
                            LOW_NEXT:   begin band <= pair + 1'b1; word <= WORD_LOW;  end
                            HIGH_NEXT:  begin band <= pair + 1'b1; word <= WORD_HIGH; end
                            UP_COUNT:   begin band <= pair;        word <= guess;     end
                            default:    begin band <= pair + 1'b1; word <= guess;     end
                        endcase
                        count_start <= 1'b1;
                        waiting     <= 1'b1;
                    end else if (count_done) begin
                        waiting <= 1'b0;
                        case (step)
                            LOW_FIRST:  begin low_a  <= div8_count; step <= HIGH_FIRST; end
                            HIGH_FIRST: begin high_a <= div8_count; step <= LOW_NEXT;   end
                            LOW_NEXT:   begin low_b  <= div8_count; step <= HIGH_NEXT;  end
                            HIGH_NEXT:  begin high_b <= div8_count; step <= UP_GUESS;   end
                            UP_COUNT:   begin trial_count <= div8_count; step <= UP_FIX;   end
                            default:    begin trial_count <= div8_count; step <= DOWN_FIX; end
                        endcase
                        if (div8_count < DIV8_MIN
                                || (step == HIGH_FIRST && div8_count <= low_a)
                                || (step == HIGH_NEXT && div8_count <= low_b))
                            step <= FAILED;
                    end
                end

                // Interpolation by restoring division, one quotient bit a cycle
                default: begin
                    case (phase)
                        SETUP: begin
                            phase     <= DIVIDE;
                            negative  <= difference < 0;
                            dividend  <= BITS'((difference < 0 ? -difference : difference) * SPAN)
                                         + BITS'((slope_high - slope_low) >> 1);
                            divisor   <= {1'b0, slope_high} - {1'b0, slope_low};
                            quotient  <= '0;
                            remainder <= '0;
                            bit_index <= 5'(BITS - 1);
                        end

                        DIVIDE: begin
                            if (shifted >= (BITS + 1)'(divisor)) begin
                                remainder           <= shifted - (BITS + 1)'(divisor);
                                quotient[bit_index] <= 1'b1;
                            end else begin
                                remainder <= shifted;
                            end
                            bit_index <= bit_index - 1'b1;
                            if (bit_index == 0)
                                phase <= RESULT;
                        end

                        default: begin
                            phase <= SETUP;
                            case (step)
                                UP_GUESS: begin
                                    guess <= landed;
                                    step  <= UP_COUNT;
                                end
                                UP_FIX: begin
                                    up_table[pair + 1] <= landed;
                                    step <= DOWN_GUESS;
                                end
                                DOWN_GUESS: begin
                                    guess <= landed;
                                    step  <= DOWN_COUNT;
                                end
                                default: begin
                                    down_table[pair] <= landed;
                                    low_a  <= low_b;
                                    high_a <= high_b;
                                    pair   <= pair + 1'b1;
                                    if (pair == LAST_PAIR)
                                        step <= FINISHED;
                                    else
                                        step <= LOW_NEXT;
                                end
                            endcase
                        end
                    endcase
                end
            endcase
        end
    end

endmodule
