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

    // the integrator holds the code in 1/512 codes, so that a gain of ki / 256 a converter code is exact
    function automatic logic [16:0] clamp(input logic signed [18:0] value);
        if (value < 0)
            return 17'h00000;
        if (value > 19'sd131071)
            return 17'h1ffff;
        return value[16:0];
    endfunction

    logic [4:0]         count;
    logic signed [6:0]  error;
    logic signed [18:0] integral_step;
    logic signed [18:0] proportional_step;
    logic signed [18:0] out_sum;
    logic [16:0]        integral;
    logic [16:0]        integral_next;
    logic [7:0]         fine_next;

    assign count = 5'($countones(q[30:0]));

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
    assign integral_step     = $signed({13'd0, ki}) * 19'(error);
    assign proportional_step = $signed({13'd0, kp}) * 19'(error);
    assign integral_next     = clamp($signed({2'b00, integral}) + integral_step);
    assign out_sum           = $signed({2'b00, integral_next}) + proportional_step;
    assign fine_next         = 8'(clamp(out_sum) >> 9);
    assign integ             = integral[16:1];

    // preset is loaded by a synchronous reset because it is a live input
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integral <= {preset, 9'h100};
            fine     <= preset;
            popcount <= '0;
        end else begin
            popcount <= count;
            if (!hold) begin
                integral <= integral_next;
                fine     <= fine_next;
            end
        end
    end

endmodule
