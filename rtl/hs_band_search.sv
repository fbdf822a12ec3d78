module hs_band_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic [3:0] n,
    input  logic [3:0] count,
    input  logic [1:0] wrap,
    output logic       done,
    output logic [5:0] coarse,
    output logic [7:0] fine,
    output logic [7:0] step,
    output logic [7:0] lock_code,
    output logic       slip_fast,
    output logic       slip_slow,
    output logic signed [8:0] line_cycles
);

    // the count is registered once more on the rising edge, so the first counted cycle stays the eighth
    // of the band with nine phases of settling
    localparam int SETTLE = 9;
    localparam int WINDOW = 32;
    localparam logic [5:0] LAST_PHASE = 6'(SETTLE + WINDOW - 1);

    typedef enum logic [2:0] {IDLE, SEARCH, CHOOSE, LOW_END, HIGH_END, STEP_DIVIDE, CODE_DIVIDE, FINISH} stage_t;

    stage_t             stage;
    logic [5:0] phase;
    logic [2:0] bit_index;
    logic [5:0] trial;
    logic [3:0] count_before;
    logic [1:0] wrap_before;
    logic signed [12:0] cycles;
    logic signed [12:0] kept_last;
    logic signed [12:0] kept_previous;
    logic signed [12:0] rejected_last;
    logic signed [12:0] rejected_previous;
    logic signed [12:0] low_end;
    logic signed [12:0] high_end;
    logic signed [12:0] band_difference;
    logic [7:0] quotient;
    logic [2:0] quotient_bit;

    logic [1:0] wrap_binary;
    logic [1:0] wraps;
    logic [4:0] ratio;
    logic signed [12:0] cycles_total;
    logic signed [12:0] target;
    logic       too_slow;
    logic [5:0] trial_next;
    logic signed [12:0] neighbour_difference;
    logic  nearer_above;
    logic signed [12:0] fine_span;
    logic signed [12:0] target_above_low;
    logic [10:0] dividend;
    logic        usable;
    logic [7:0]  quotient_try;
    logic [20:0] product;
    logic [20:0] numerator;

    // line cycles since the last capture, from the down-counter and the gray wrap count
    assign wrap_binary = {wrap[1], wrap[1] ^ wrap[0]};
    assign wraps       = wrap_binary - wrap_before;
    assign ratio       = {1'b0, n} + 5'd1;
    assign line_cycles = $signed({2'b00, 7'(ratio * wraps)}) + $signed({5'd0, count_before})
                       - $signed({5'd0, count});

    assign cycles_total = cycles + 13'(line_cycles);

    // a reference cycle with more or fewer line cycles than N is a slip of the free-running line
    assign slip_fast = line_cycles > $signed({4'd0, ratio});
    assign slip_slow = line_cycles < $signed({4'd0, ratio});
    assign target       = $signed({3'b000, ratio, 5'd0});

    // a tie reads as too fast
    assign too_slow = cycles_total < target;

    always_comb begin
        trial_next = too_slow ? trial : trial & ~(6'd1 << bit_index);
        if (bit_index != 3'd0)
            trial_next = trial_next | (6'd1 << (bit_index - 3'd1));
    end

    // the bands at either end have only one neighbour in the search
    always_comb begin
        if (trial == 6'd0)
            neighbour_difference = rejected_previous - rejected_last;
        else if (trial == 6'd63)
            neighbour_difference = kept_last - kept_previous;
        else
            neighbour_difference = rejected_last - kept_last;
    end

    // of the two bands around the target, the one whose count is nearer keeps the lock code
    // near mid scale, and an equal distance keeps the lower band
    assign nearer_above = trial != 6'd0 && trial != 6'd63 && target - kept_last > rejected_last - target;

    // step = 255 band difference / fine span, and lock code = 255 (target - low end) / fine span,
    // one quotient bit a cycle
    assign fine_span        = high_end - low_end;
    assign target_above_low = target < low_end ? 13'sd0 : target > high_end ? fine_span : target - low_end;
    assign dividend         = 11'(stage == STEP_DIVIDE ? band_difference : target_above_low);
    assign usable           = fine_span > 0 && fine_span < 13'sd2048 && band_difference > 0
                           && band_difference < 13'sd2048;
    assign quotient_try     = quotient | (8'd1 << quotient_bit);
    assign product          = 21'(quotient_try) * 21'(fine_span[10:0]);
    assign numerator        = 21'(dividend) * 21'd255;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            count_before <= '0;
            wrap_before  <= '0;
        end else begin
            count_before <= count;
            wrap_before  <= wrap_binary;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage             <= IDLE;
            phase             <= '0;
            bit_index         <= '0;
            trial             <= 6'd32;
            cycles            <= '0;
            kept_last         <= '0;
            kept_previous     <= '0;
            rejected_last     <= '0;
            rejected_previous <= '0;
            low_end           <= '0;
            high_end          <= '0;
            band_difference   <= '0;
            quotient          <= '0;
            quotient_bit      <= '0;
            step              <= '0;
            lock_code         <= 8'd128;
        end else if (start) begin
            stage     <= SEARCH;
            phase     <= '0;
            bit_index <= 3'd5;
            trial     <= 6'd32;
            cycles    <= '0;
        end else begin
            case (stage)
                SEARCH, LOW_END, HIGH_END: begin
                    phase <= phase + 6'd1;
                    if (phase >= 6'(SETTLE))
                        cycles <= cycles_total;
                    if (phase == LAST_PHASE) begin
                        phase  <= '0;
                        cycles <= '0;
                    end
                end
                default: ;
            endcase

            case (stage)
                SEARCH:
                    if (phase == LAST_PHASE) begin
                        if (too_slow) begin
                            kept_previous <= kept_last;
                            kept_last     <= cycles_total;
                        end else begin
                            rejected_previous <= rejected_last;
                            rejected_last     <= cycles_total;
                        end
                        trial <= trial_next;
                        if (bit_index == 3'd0)
                            stage <= CHOOSE;
                        else
                            bit_index <= bit_index - 3'd1;
                    end
                CHOOSE: begin
                    band_difference <= neighbour_difference;
                    if (nearer_above)
                        trial <= trial + 6'd1;
                    stage <= LOW_END;
                end
                LOW_END:
                    if (phase == LAST_PHASE) begin
                        low_end <= cycles_total;
                        stage   <= HIGH_END;
                    end
                HIGH_END:
                    if (phase == LAST_PHASE) begin
                        high_end     <= cycles_total;
                        quotient     <= '0;
                        quotient_bit <= 3'd7;
                        stage        <= STEP_DIVIDE;
                    end
                STEP_DIVIDE, CODE_DIVIDE: begin
                    if (product <= numerator)
                        quotient <= quotient_try;
                    quotient_bit <= quotient_bit - 3'd1;
                    if (quotient_bit == 3'd0) begin
                        quotient <= '0;
                        if (stage == STEP_DIVIDE) begin
                            step  <= (product <= numerator) ? quotient_try : quotient;
                            stage <= CODE_DIVIDE;
                        end else begin
                            lock_code <= (product <= numerator) ? quotient_try : quotient;
                            stage     <= FINISH;
                            // a line that does not tune, or bands out of order, leaves mid scale
                            if (!usable) begin
                                step      <= 8'd128;
                                lock_code <= 8'd128;
                            end
                        end
                    end
                end
                FINISH: stage <= IDLE;
                default: ;
            endcase
        end
    end

    assign done   = stage == FINISH;
    assign coarse = trial;

    always_comb begin
        case (stage)
            LOW_END:  fine = 8'd0;
            HIGH_END: fine = 8'd255;
            default:  fine = 8'd128;
        endcase
    end

endmodule
