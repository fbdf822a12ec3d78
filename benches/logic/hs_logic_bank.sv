`timescale 1ns / 1ps

// Independent copies of hs_logic on one clock, so that one simulation runs many cases side by side.
// Every lane's ports are packed into shared vectors to keep the number of VPI accesses a cycle small.
module hs_logic_bank #(
    parameter int LANES = 1
) (
    input  logic                clk,
    input  logic [LANES-1:0]    rst_n,
    input  logic [32*LANES-1:0] q,
    // {wrap[1:0], count[3:0], late, early, valid}
    input  logic [9*LANES-1:0]  flags,
    input  logic [4*LANES-1:0]  reg_addr,
    input  logic [16*LANES-1:0] reg_wdata,
    input  logic [LANES-1:0]    reg_write,
    input  logic [LANES-1:0]    reg_read,
    // {bias_restart, reg_rdata[15:0], lock, trim[3:0], inj_en, n[3:0], coarse[5:0], fine[7:0]}
    output logic [41*LANES-1:0] outputs
);

    for (genvar lane = 0; lane < LANES; lane++) begin : lanes
        hs_logic dut (
            .clk       (clk),
            .rst_n     (rst_n[lane]),
            .q         (q[32*lane +: 32]),
            .valid     (flags[9*lane]),
            .early     (flags[9*lane + 1]),
            .late      (flags[9*lane + 2]),
            .count     (flags[9*lane + 3 +: 4]),
            .wrap      (flags[9*lane + 7 +: 2]),
            .reg_addr  (reg_addr[4*lane +: 4]),
            .reg_wdata (reg_wdata[16*lane +: 16]),
            .reg_write (reg_write[lane]),
            .reg_read  (reg_read[lane]),
            .reg_rdata (outputs[41*lane + 24 +: 16]),
            .fine      (outputs[41*lane +: 8]),
            .coarse    (outputs[41*lane + 8 +: 6]),
            .n         (outputs[41*lane + 14 +: 4]),
            .inj_en    (outputs[41*lane + 18]),
            .trim      (outputs[41*lane + 19 +: 4]),
            .lock      (outputs[41*lane + 23]),
            .bias_restart (outputs[41*lane + 40])
        );
    end

endmodule
