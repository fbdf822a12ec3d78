module hs_lock_detect (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic        clear,
    input  logic        measuring,
    input  logic [7:0]  fine,
    input  logic        fallback,
    input  logic        valid,
    input  logic        early,
    input  logic        sign,
    output logic        lock,
    output logic        steady_window,
    output logic [12:0] window_sum,
    output logic        lost
);

    logic [4:0]  cycle;
    logic [12:0] sum;
    logic [7:0]  lowest;
    logic [7:0]  highest;
    logic [3:0]  invalid_run;
    logic [5:0]  sign_run;
    logic        sign_before;

    logic        direction;
    logic [12:0] sum_next;
    logic [7:0]  lowest_next;
    logic [7:0]  highest_next;
    logic        steady;

    // outside the window the flags give the sign
    assign direction = valid ? sign : early;

    // every code of the window within 2 codes of the window's average
    assign sum_next     = sum + 13'(fine);
    assign lowest_next  = fine < lowest ? fine : lowest;
    assign highest_next = fine > highest ? fine : highest;
    assign steady       = 18'({highest_next, 5'd0}) <= 18'(sum_next) + 18'd64
                       && 18'(sum_next) <= 18'({lowest_next, 5'd0}) + 18'd64;

    assign steady_window = enable && !clear && cycle == 5'd31 && steady;
    assign window_sum    = sum_next;

    // The band move that measures the step shifts the code by a step that can be 15% off, and in fallback
    // the bang-bang loop slews back over more than 64 cycles of one sign. Lock is held low across that
    // move anyway, so the sign rule waits for its end.
    assign lost = enable && ((!valid && invalid_run == 4'd15)
                          || (fallback && !measuring && sign_run == 6'd63 && direction == sign_before));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cycle       <= '0;
            sum         <= '0;
            lowest      <= 8'hff;
            highest     <= '0;
            lock        <= 1'b0;
            invalid_run <= '0;
            sign_run    <= '0;
            sign_before <= 1'b0;
        end else if (!enable) begin
            cycle       <= '0;
            sum         <= '0;
            lowest      <= 8'hff;
            highest     <= '0;
            lock        <= 1'b0;
            invalid_run <= '0;
            sign_run    <= '0;
        end else begin
            cycle   <= cycle + 5'd1;
            sum     <= sum_next;
            lowest  <= lowest_next;
            highest <= highest_next;
            if (cycle == 5'd31 || clear) begin
                sum     <= '0;
                lowest  <= 8'hff;
                highest <= '0;
                cycle   <= '0;
                if (steady && !clear)
                    lock <= 1'b1;
            end

            invalid_run <= valid ? 4'd0 : invalid_run + 4'd1;

            sign_before <= direction;
            if (direction != sign_before || sign_run == 6'd63)
                sign_run <= '0;
            else
                sign_run <= sign_run + 6'd1;
        end
    end

endmodule
