`timescale 1ns / 1ps

module tb_resume;

    parameter logic [1:0] MODE = 2'd1;
    parameter logic       HOLD = 1'b0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] q = '0;
    logic [7:0]  fine;
    logic [15:0] integ;
    logic [4:0]  popcount;
    logic        inj_en;
    logic        lock;
    int          errors = 0;

    hs_logic_preset #(.MODE(MODE)) dut (
        .clk           (clk),
        .rst_n         (rst_n),
        .hold          (HOLD),
        .q             (q),
        .valid         (1'b1),
        .early         (1'b0),
        .late          (1'b0),
        .manual_coarse (6'd40),
        .manual_fine   (8'd100),
        .ki            (6'd3),
        .kp            (6'd4),
        .fine          (fine),
        .integ         (integ),
        .popcount      (popcount),
        .inj_en        (inj_en),
        .lock          (lock)
    );

    always #10 clk = !clk;

    task automatic expect_value(string name, int value, int wanted);
        if (value != wanted) begin
            $display("FAIL %s = %0d, expected %0d", name, value, wanted);
            errors++;
        end
    endtask

    initial begin
        repeat (3) @(posedge clk);
        #1 rst_n = 1'b1;

        // three writes, then one cycle in start-up
        repeat (4) @(posedge clk);
        #1;
        expect_value("state", dut.logic_core.state_code, HOLD ? 6 : 2);
        expect_value("fine", fine, 100);
        expect_value("coarse", dut.logic_core.coarse, 40);
        expect_value("inj_en", inj_en, 1);

        // a line that arrives early reads zero and must lower the code one step a cycle
        q = '0;
        repeat (3) @(posedge clk);
        #1 expect_value("fine after three early cycles", fine, HOLD ? 100 : 97);

        // eight unsaturated cycles end pull-in
        q = 32'h00007fff;
        repeat (10) @(posedge clk);
        #1;
        expect_value("state after pull-in", dut.logic_core.state_code, HOLD ? 6 : MODE == 2'd1 ? 5 : 3);
        expect_value("ki", dut.logic_core.ki, 3);
        expect_value("kp", dut.logic_core.kp, 4);
        expect_value("coarse after pull-in", dut.logic_core.coarse, 40);
        $display("resume_errors = %0d", errors);
        $finish;
    end

endmodule
