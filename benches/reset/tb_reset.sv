`timescale 1ns / 1ps

module tb_reset;

    localparam int RESET_CYCLES = 5;
    localparam int CYCLES       = 400;
    localparam int ADDRESSES    = 16;
    localparam int DIRECT_BITS  = 25;
    localparam int BITS         = DIRECT_BITS + 16 * ADDRESSES;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [31:0] q = '0;
    logic        valid = 1'b0;
    logic        early = 1'b0;
    logic        late = 1'b0;
    logic [3:0]  count = '0;
    logic [1:0]  wrap = '0;
    logic [3:0]  reg_addr = '0;
    logic [15:0] reg_wdata = '0;
    logic        reg_write = 1'b0;
    logic        reg_read = 1'b0;
    logic [15:0] reg_rdata;
    logic [7:0]  fine;
    logic [5:0]  coarse;
    logic [3:0]  n;
    logic        inj_en;
    logic [3:0]  trim;
    logic        lock;
    logic        bias_restart;

    logic        unknown [BITS];
    int          total;

    hs_logic dut (.*);

    always #10 clk = !clk;

    function automatic void note(int index, logic value, string name, int bit_index, int cycle);
        if ($isunknown(value) && !unknown[index]) begin
            unknown[index] = 1'b1;
            total++;
            $display("unknown %s[%0d] in cycle %0d after reset", name, bit_index, cycle);
        end
    endfunction

    initial begin
        foreach (unknown[i])
            unknown[i] = 1'b0;
        total = 0;

        repeat (RESET_CYCLES) @(posedge clk);
        @(negedge clk);
        rst_n = 1'b1;

        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            @(posedge clk);
            #5;
            for (int i = 0; i < 8; i++) note(i, fine[i], "fine", i, cycle);
            for (int i = 0; i < 6; i++) note(8 + i, coarse[i], "coarse", i, cycle);
            for (int i = 0; i < 4; i++) note(14 + i, n[i], "n", i, cycle);
            note(18, inj_en, "inj_en", 0, cycle);
            for (int i = 0; i < 4; i++) note(19 + i, trim[i], "trim", i, cycle);
            note(23, lock, "lock", 0, cycle);
            note(24, bias_restart, "bias_restart", 0, cycle);

            // reg_rdata is combinational from the address; no read strobe, so nothing is cleared
            for (int address = 0; address < ADDRESSES; address++) begin
                reg_addr = 4'(address);
                #0.1;
                for (int i = 0; i < 16; i++)
                    note(DIRECT_BITS + 16 * address + i, reg_rdata[i], $sformatf("reg_rdata@%0d", address),
                         i, cycle);
            end
            reg_addr = '0;
        end

        $display("checked_bits %0d", BITS);
        $display("checked_cycles %0d", CYCLES);
        $display("unknown_bits %0d", total);
        $finish;
    end

endmodule
