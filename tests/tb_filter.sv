`timescale 1ns / 1ps

module tb_filter;

    logic [58:0] stimulus [0:65535];
    logic [58:0] in;
    logic [28:0] out;
    string       path;
    int          cycles;

    hs_filter_cosim dut (
        .in  (in),
        .out (out)
    );

    // one line a cycle, the clock bit of each word is ignored
    initial begin
        if (!$value$plusargs("stimulus=%s", path) || !$value$plusargs("cycles=%d", cycles))
            $fatal(1, "usage: +stimulus=FILE +cycles=N");
        $readmemh(path, stimulus, 0, cycles - 1);
        in = '0;
        for (int n = 0; n < cycles; n++) begin
            in     = stimulus[n];
            in[32] = 1'b0;
            #10 in[32] = 1'b1;
            #1 $display("cycle %0d out %h", n, out);
            #9;
        end
        $finish;
    end

endmodule
