`timescale 1fs/1fs

// Stand-in for the line and the divider in the settling run. Edge times are those at the multiplexer
// inputs, so the multiplexer delay cancels. The reference edges are scheduled from the bench's own source
// and the measured delay of the transistor reference path, because an adc_bridge would quantise them to
// the analog time step. Only the last KEEP periods before each replaced edge reach the outputs: nothing in
// the settling run reads the line elsewhere, and every edge sent costs small analog steps in all its
// transistors.
module hs_osc_b #(
    parameter real FREQUENCY = 800.0e6,
    parameter real SLOPE = 150.0e3,
    parameter real CODE0 = 128.0,
    parameter real OPEN = 300.0e-12,
    parameter real CLOSE = 300.0e-12,
    parameter real START = 10.0e-9,
    parameter real REFERENCE = 30.0e-9,
    parameter real PERIOD = 20.0e-9,
    parameter integer STEP_CYCLE = 40,
    parameter real STEP = 80.0e-12,
    parameter integer N = 16,
    parameter integer KEEP = 3,
    // part of the ring's own skew that the injected edge keeps, 0 for an ideal injection
    parameter real SHARE = 0.0
) (
    input  wire [7:0] fine,
    output reg        line,
    output reg        line_b,
    output reg        sel
);

    real next;
    real opened;
    real closed;
    real reference_edge;
    integer cycle;
    integer k;

    function real half_period(input real code);
        half_period = 0.5 / (FREQUENCY + SLOPE * (code - CODE0));
    endfunction

    function real now;
        now = $realtime * 1.0e-15;
    endfunction

    // reference edge nearest a time
    function real reference_near(input real when);
        integer index;
        begin
            index = $rtoi((when - REFERENCE) / PERIOD + 0.5);
            if (index < 0) index = 0;
            reference_near = REFERENCE + index * PERIOD + ((index >= STEP_CYCLE) ? STEP : 0.0);
        end
    endfunction

    initial begin
        line = 1'b1;
        line_b = 1'b0;
        sel = 1'b0;
        next = START;
        #((next - now()) * 1.0e15);
        forever begin
            for (k = 1; k <= N; k = k + 1) begin
                next = next + half_period(fine);
                #((next - now()) * 1.0e15);
                if (k > N - KEEP) begin
                    line = 1'b0;
                    line_b = 1'b1;
                end
                if (k == N) begin
                    opened = next + OPEN;
                    sel <= #((opened - now()) * 1.0e15) 1'b1;
                end
                next = next + half_period(fine);
                #((next - now()) * 1.0e15);
                if (k > N - KEEP) begin
                    line = 1'b1;
                    line_b = 1'b0;
                end
            end

            // the multiplexer passes the reference while the window is open. The window may close after the
            // next line edge is due (at ss), so its edges are scheduled and never waited for.
            closed = next + CLOSE;
            sel <= #((closed - now()) * 1.0e15) 1'b0;
            reference_edge = reference_near(next);
            if (reference_edge >= opened && reference_edge <= closed)
                next = reference_edge + SHARE * (next - reference_edge);
            else if (reference_edge < opened && reference_edge > opened - PERIOD / 2)
                next = opened;
            else
                next = closed;
        end
    end

endmodule
