module hs_logic_preset #(
    parameter logic [1:0] MODE = 2'd1
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        hold,
    input  logic [31:0] q,
    input  logic        valid,
    input  logic        early,
    input  logic        late,
    input  logic [5:0]  manual_coarse,
    input  logic [7:0]  manual_fine,
    input  logic [5:0]  ki,
    input  logic [5:0]  kp,
    output logic [7:0]  fine,
    output logic [15:0] integ,
    output logic [4:0]  popcount,
    output logic        inj_en,
    output logic        lock
);

    localparam logic [3:0] CONTROL = 4'd0;
    localparam logic [3:0] GAINS   = 4'd1;
    localparam logic [3:0] MANUAL  = 4'd2;
    localparam logic [1:0] MANUAL_CODES = 2'd3;

    logic [1:0]  writes;
    logic [3:0]  reg_addr;
    logic [15:0] reg_wdata;
    logic        reg_write;
    /* verilator lint_off UNUSEDSIGNAL */
    logic [15:0] reg_rdata;
    logic [5:0]  coarse;
    logic [3:0]  n;
    logic [3:0]  trim;
    logic        bias_restart;
    /* verilator lint_on UNUSEDSIGNAL */

    // gains, manual codes, then a restart with resume at N = 16, one write at each of the first three
    // edges after reset, and the bus stays idle after that. hold selects manual mode, which keeps the codes.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            writes <= '0;
        else if (writes != 2'd3)
            writes <= writes + 2'd1;
    end

    always_comb begin
        reg_write = 1'b1;
        case (writes)
            2'd0: begin
                reg_addr  = GAINS;
                reg_wdata = {4'd0, kp, ki};
            end
            2'd1: begin
                reg_addr  = MANUAL;
                reg_wdata = {2'd0, manual_fine, manual_coarse};
            end
            2'd2: begin
                reg_addr  = CONTROL;
                reg_wdata = {7'd0, 1'b1, 1'b1, hold ? MANUAL_CODES : MODE, 5'd16};
            end
            default: begin
                reg_write = 1'b0;
                reg_addr  = CONTROL;
                reg_wdata = '0;
            end
        endcase
    end

    hs_logic logic_core (
        .clk       (clk),
        .rst_n     (rst_n),
        .q         (q),
        .valid     (valid),
        .early     (early),
        .late      (late),
        .count     (4'd0),
        .wrap      (2'd0),
        .reg_addr  (reg_addr),
        .reg_wdata (reg_wdata),
        .reg_write (reg_write),
        .reg_read  (1'b0),
        .reg_rdata (reg_rdata),
        .fine      (fine),
        .coarse    (coarse),
        .n         (n),
        .inj_en    (inj_en),
        .trim      (trim),
        .lock      (lock),
        .bias_restart (bias_restart)
    );

    // read for the trace only, the popcount as registered on the rising edge like the filter's own
    assign integ    = logic_core.filter.integ;
    assign popcount = logic_core.reading_popcount;

endmodule
