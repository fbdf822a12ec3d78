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

    logic [3:0][3:0]    parts;
    logic [3:0][3:0]    parts_held;
    logic [4:0]         count_held;
    logic               sign_held;
    logic               valid_held;
    logic               early_held;
    logic               late_held;
    logic signed [6:0]  error;
    logic signed [18:0] integral_step;
    logic signed [18:0] proportional_step;
    logic signed [18:0] integral_sum;
    logic signed [18:0] out_sum;
    logic [16:0]        integral;
    logic [16:0]        integral_next;
    logic [7:0]         fine_next;

    // The bits are retimed on the falling reference edge, and the popcount with the products and saturating
    // adds after it does not fit in the half cycle at ss. The reading is therefore registered on the rising
    // edge, as four partial counts that leave margin in the half cycle, and the code follows a cycle later,
    // three cycles after the skew. The register keeps sampling while the filter is held in reset, so that
    // the first update after its release acts on a real reading.
    assign parts = {4'($countones(q[30:24])), 4'($countones(q[23:16])), 4'($countones(q[15:8])),
                    4'($countones(q[7:0]))};
    always_ff @(posedge clk) begin
        parts_held <= parts;
        sign_held  <= q[31];
        valid_held <= valid;
        early_held <= early;
        late_held  <= late;
    end
    assign count_held = 5'(parts_held[0]) + 5'(parts_held[1]) + 5'(parts_held[2]) + 5'(parts_held[3]);
    assign popcount   = count_held;

    // error in half codes of the converter
    assign error = !valid_held ? ((early_held && !late_held) ? 7'sd31
                                  : (late_held && !early_held) ? -7'sd31 : 7'sd0)
                 : fallback ? (sign_held ? 7'sd31 : -7'sd31)
                 : $signed({1'b0, count_held, 1'b0}) - 7'sd31;

    // pi update
    assign integral_step     = $signed({13'd0, ki}) * 19'(error);
    assign proportional_step = $signed({13'd0, kp}) * 19'(error);
    // the integrator holds the code in 1/512 codes, so that a gain of ki / 256 a converter code is exact
    assign integral_sum      = $signed({2'b00, integral}) + integral_step;
    assign integral_next     = integral_sum < 0 ? '0 : integral_sum > 19'sd131071 ? '1 : integral_sum[16:0];
    assign out_sum           = $signed({2'b00, integral_next}) + proportional_step;
    assign fine_next         = out_sum < 0 ? '0 : out_sum > 19'sd131071 ? '1 : out_sum[16:9];
    assign integ             = integral[16:1];

    // preset is loaded by a synchronous reset because it is a live input
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            integral <= {preset, 9'h100};
            fine     <= preset;
        end else begin
            if (!hold) begin
                integral <= integral_next;
                fine     <= fine_next;
            end
        end
    end

endmodule
