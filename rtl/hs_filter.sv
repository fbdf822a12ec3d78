module hs_filter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] q,
    input  logic        fallback,
    input  logic        valid,
    input  logic        early,
    input  logic        late,
    input  logic        hold,
    input  logic [7:0]  preset,
    input  logic [5:0]  ki,
    input  logic [5:0]  kp,
    output logic [7:0]  fine,
    output logic [15:0] integ,
    output logic [4:0]  popcount
);

    function automatic logic [15:0] clamp(input logic signed [17:0] value);
        if (value < 0)
            return 16'h0000;
        if (value > 18'sd65535)
            return 16'hffff;
        return value[15:0];
    endfunction

    logic [4:0]         count;
    logic signed [6:0]  error;
    logic signed [17:0] integral_step;
    logic signed [17:0] proportional_step;
    logic signed [17:0] out_sum;
    logic [15:0]        integ_next;
    logic [7:0]         fine_next;

    // arbiter count
    always_comb begin
        count = '0;
        for (int i = 0; i < 31; i++)
            count = count + 5'(q[i]);
    end

    // error in half codes of the converter
    always_comb begin
        if (!valid) begin
            if (early && !late)
                error = 7'sd31;
            else if (late && !early)
                error = -7'sd31;
            else
                error = 7'sd0;
        end else if (fallback) begin
            error = q[31] ? 7'sd31 : -7'sd31;
        end else begin
            error = $signed({1'b0, count, 1'b0}) - 7'sd31;
        end
    end

    // pi update
    assign integral_step     = $signed({12'd0, ki}) * 18'(error);
    assign proportional_step = $signed({12'd0, kp}) * 18'(error);
    assign integ_next        = clamp($signed({2'b00, integ}) + integral_step);
    assign out_sum           = $signed({2'b00, integ_next}) + proportional_step;
    assign fine_next         = 8'(clamp(out_sum) >> 8);

    // preset is loaded by a synchronous reset because it is a live input
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integ    <= {preset, 8'h80};
            fine     <= preset;
            popcount <= '0;
        end else begin
            popcount <= count;
            if (!hold) begin
                integ <= integ_next;
                fine  <= fine_next;
            end
        end
    end

endmodule
