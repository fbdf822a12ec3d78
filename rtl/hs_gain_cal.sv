module hs_gain_cal (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        cancel,
    input  logic [7:0]  applied_fine,
    input  logic [4:0]  popcount,
    input  logic        valid,
    input  logic        early,
    input  logic        late,
    output logic        centring,
    output logic        freeze,
    output logic [7:0]  fine,
    output logic        done,
    output logic        pass,
    output logic [7:0]  gain,
    output logic [5:0]  ki,
    output logic [5:0]  kp
);


    typedef enum logic [1:0] {IDLE, CENTRE, DITHER, SOLVE} stage_t;

    stage_t             stage;
    logic [8:0]         cycle;
    logic signed [8:0]  error_part;
    logic signed [8:0]  error_first;
    logic signed [8:0]  error_second;
    logic signed [8:0]  error_third;
    logic [10:0]        code_part;
    logic [10:0]        code_first;
    logic [10:0]        code_second;
    logic [10:0]        code_third;
    logic [7:0]         centre;
    logic [7:0]         neighbour;
    logic [9:0]         high_sum;
    logic [9:0]         low_sum;
    logic signed [10:0] first_difference;
    logic [7:0]         saturated;
    logic [7:0]         first_saturated;
    logic [2:0]         gain_bit;
    logic [5:0]         ki_found;
    logic [5:0]         kp_found;

    logic               at_rail;
    logic [4:0]         reading;
    logic signed [6:0]  error;
    logic signed [8:0]  error_part_total;
    logic signed [10:0] error_total;
    logic               centred;
    logic [10:0]        code_part_total;
    logic [12:0]        code_total;
    logic [7:0]         centre_average;
    logic [7:0]         centre_next;
    logic signed [13:0] centre_residual;
    logic               neighbour_up;
    logic [7:0]         neighbour_next;
    logic       raise;
    logic       second_half;
    logic [1:0] seen;
    logic       correlated;
    logic       seen_raise;
    logic signed [10:0] difference;
    logic signed [10:0] best_difference;
    logic [11:0] slope;
    logic [5:0]  ki_try;
    logic [5:0]  kp_try;
    logic [17:0] slope_ki;
    logic        gains_fit;

    // outside the window the flags stand for a converter at its rail
    assign at_rail = !valid || popcount == 5'd0 || popcount == 5'd31;
    always_comb begin
        if (valid)
            reading = popcount;
        else if (early && !late)
            reading = 5'd31;
        else
            reading = 5'd0;
    end
    always_comb begin
        if (valid)
            error = $signed({1'b0, popcount, 1'b0}) - 7'sd31;
        else if (early && !late)
            error = 7'sd31;
        else if (late && !early)
            error = -7'sd31;
        else
            error = 7'sd0;
    end

    // centring: the error of the last 32 cycles, from four sums of eight, judged every eight cycles
    // (a mean within half a code is 32 half codes)
    assign error_part_total = error_part + 9'(error);
    assign error_total      = 11'(error_part_total) + 11'(error_first) + 11'(error_second) + 11'(error_third);
    assign centred          = error_total >= -11'sd32 && error_total <= 11'sd32;

    // the centre is the mean code over the same 32 cycles. The integrator alone can sit a whole code off,
    // because with a small kp the loop alternates codes by moving the integrator across a code boundary.
    assign code_part_total = code_part + 11'(applied_fine);
    assign code_total      = 13'(code_part_total) + 13'(code_first) + 13'(code_second) + 13'(code_third);
    assign centre_average  = 8'((14'(code_total) + 14'd16) >> 5);
    assign centre_next     = centre_average == 8'd255 ? 8'd254 : centre_average == 8'd0 ? 8'd1 : centre_average;

    // the other code that the loop sat on, on the side of the mean code or else of the mean error
    assign centre_residual = $signed({1'b0, code_total}) - $signed({1'b0, centre_next, 5'd0});
    assign neighbour_up    = centre_residual > 14'sd0 || (centre_residual == 14'sd0 && error_total > 11'sd0);
    assign neighbour_next  = (neighbour_up && centre_next != 8'd254) || centre_next == 8'd1
                           ? centre_next + 8'd1 : centre_next - 8'd1;

    // dither: eight cycles a polarity, only the last four are correlated. A reading arrives two cycles
    // after its code, so the readings of a hold are counted one cycle later than the hold itself, and the
    // run takes one cycle more than its 256 codes.
    assign raise       = !cycle[3];
    assign second_half = cycle[7];
    assign seen        = 2'((cycle[3:0] - 4'd1) >> 2);
    assign seen_raise  = !seen[1];
    assign correlated  = cycle != 9'd0 && seen[0];

    // The fine step can be as wide as a threshold sigma, and then neither code next to the converter
    // centre gives its one-code secant. The dither therefore runs its first half about the mean code and
    // its second half about the other code of the pair, and G is the larger secant, because the secant
    // falls away from its peak on either side. The rails do not bias a secant of the mean transfer, so a
    // half that saturates still counts, and fallback needs more than a quarter of the settled cycles
    // saturated in both halves. 128 G in codes per fine code comes from 32 correlated cycles of each
    // polarity in a half. A higher fine code gives an earlier line edge and fewer arbiters, so G is the
    // fall of the popcount.
    assign difference      = $signed({1'b0, low_sum}) - $signed({1'b0, high_sum});
    assign best_difference = difference > first_difference ? difference : first_difference;
    assign slope           = {best_difference, 1'b0};

    // G ki / 256 = 0.12 and G kp / 256 = 0.125, rounded, one bit a cycle, and G ki / 256 accepted within
    // 0.09 to 0.16, where three cycles of delay keep the bandwidth within 0.88 to 1.93 MHz. A ki of 1 is
    // refused, so that the largest G accepted stays 20.48 and the preset gains stay stable for it.
    assign ki_try    = ki_found | (6'd1 << gain_bit);
    assign kp_try    = kp_found | (6'd1 << gain_bit);
    assign slope_ki  = 18'(slope) * 18'(ki_found);
    assign gains_fit = best_difference > 0 && ki_found >= 6'd2 && slope_ki >= 18'd2950 && slope_ki <= 18'd5242
                    && (first_saturated <= 8'd16 || saturated <= 8'd16);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            stage        <= IDLE;
            cycle        <= '0;
            error_part   <= '0;
            error_first  <= '0;
            error_second <= '0;
            error_third  <= '0;
            code_part    <= '0;
            code_first   <= '0;
            code_second  <= '0;
            code_third   <= '0;
            centre       <= 8'd128;
            neighbour    <= 8'd129;
            high_sum     <= '0;
            low_sum      <= '0;
            saturated    <= '0;
            first_difference <= '0;
            first_saturated  <= '0;
            gain_bit     <= '0;
            ki_found     <= '0;
            kp_found     <= '0;
            done         <= 1'b0;
            pass         <= 1'b0;
            gain         <= '0;
            ki           <= '0;
            kp           <= '0;
        end else begin
            done <= 1'b0;
            if (cancel) begin
                stage <= IDLE;
            end else if (start) begin
                stage      <= CENTRE;
                cycle      <= '0;
                error_part <= '0;
                code_part  <= '0;
                pass       <= 1'b0;
            end else begin
                case (stage)
                    CENTRE: begin
                        cycle      <= cycle + 9'd1;
                        error_part <= error_part_total;
                        code_part  <= code_part_total;
                        if (cycle[2:0] == 3'd7) begin
                            error_part   <= '0;
                            error_first  <= error_part_total;
                            error_second <= error_first;
                            error_third  <= error_second;
                            code_part    <= '0;
                            code_first   <= code_part_total;
                            code_second  <= code_first;
                            code_third   <= code_second;
                            // At a low G the preset gains can take longer than 256 cycles to centre, so the
                            // dither then starts about the mean code anyway and only the saturation and G rules
                            // select fallback. The two-code dither tolerates a centre a code off.
                            if (cycle >= 9'd31 && (centred || cycle == 9'd255)) begin
                                centre    <= centre_next;
                                neighbour <= neighbour_next;
                                cycle     <= '0;
                                high_sum  <= '0;
                                low_sum   <= '0;
                                saturated <= '0;
                                stage     <= DITHER;
                            end
                        end
                    end
                    DITHER: begin
                        cycle <= cycle + 9'd1;
                        if (cycle == 9'd129) begin
                            first_difference <= difference;
                            first_saturated  <= saturated;
                            high_sum         <= '0;
                            low_sum          <= '0;
                            saturated        <= '0;
                        end
                        if (correlated) begin
                            if (seen_raise)
                                high_sum <= high_sum + 10'(reading);
                            else
                                low_sum <= low_sum + 10'(reading);
                            if (at_rail)
                                saturated <= saturated + 8'd1;
                        end
                        if (cycle == 9'd256) begin
                            gain_bit <= 3'd5;
                            ki_found <= '0;
                            kp_found <= '0;
                            stage    <= SOLVE;
                        end
                    end
                    SOLVE: begin
                        if (gain_bit != 3'd7) begin
                            if (20'(slope) * 20'(ki_try) * 20'd2 <= 20'd7864 + 20'(slope))
                                ki_found <= ki_try;
                            if (20'(slope) * 20'(kp_try) * 20'd2 <= 20'd8192 + 20'(slope))
                                kp_found <= kp_try;
                            gain_bit <= gain_bit - 3'd1;
                        end else begin
                            // 5.3 fixed point is 128 G / 16
                            gain  <= (best_difference > 0) ? 8'(slope >> 4) : 8'd0;
                            ki    <= gains_fit ? ki_found : 6'd0;
                            kp    <= gains_fit ? kp_found : 6'd0;
                            pass  <= gains_fit;
                            done  <= 1'b1;
                            stage <= IDLE;
                        end
                    end
                    default: ;
                endcase
            end
        end
    end

    assign centring = stage == CENTRE;
    assign freeze   = stage == DITHER || stage == SOLVE;

    always_comb begin
        if (stage == DITHER && cycle[8])
            fine = centre;
        else if (stage == DITHER && second_half)
            fine = raise ? neighbour + 8'd1 : neighbour - 8'd1;
        else if (stage == DITHER)
            fine = raise ? centre + 8'd1 : centre - 8'd1;
        else
            fine = centre;
    end

endmodule
