`timescale 1fs/1fs
module hs_settling_top(input wire [5:0] kp, input wire [5:0] ki, input wire [7:0] preset, input wire hold,
                       input wire late, input wire early, input wire valid, input wire fallback,
                       input wire rst_n, input wire clk, input wire [31:0] q, output wire [4:0] popcount,
                       output wire [15:0] integ, output wire [7:0] fine, output wire line, output wire line_b,
                       output wire sel);
    hs_filter filter(.clk(clk), .rst_n(rst_n), .q(q), .fallback(fallback), .valid(valid), .early(early),
                     .late(late), .hold(hold), .preset(preset), .ki(ki), .kp(kp), .fine(fine), .integ(integ),
                     .popcount(popcount));
    hs_osc_b #(.FREQUENCY(7.992284031e+08), .SLOPE(1.589437320e+05), .CODE0(98.000000), .OPEN(4.289187e-10), .CLOSE(4.803618e-10), .START(5.256351689e-09),
               .REFERENCE(2.517974781e-08), .PERIOD(2.000000000e-08), .STEP_CYCLE(10), .STEP(8.000000e-11), .N(16), .KEEP(3))
        oscillator(.fine(fine), .line(line), .line_b(line_b), .sel(sel));
endmodule
