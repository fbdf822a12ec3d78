module hs_filter_cosim (
    input  logic [58:0] in,
    output logic [28:0] out
);

    hs_filter filter (
        .clk      (in[32]),
        .rst_n    (in[33]),
        .q        (in[31:0]),
        .fallback (in[34]),
        .valid    (in[35]),
        .early    (in[36]),
        .late     (in[37]),
        .hold     (in[38]),
        .preset   (in[46:39]),
        .ki       (in[52:47]),
        .kp       (in[58:53]),
        .fine     (out[7:0]),
        .integ    (out[23:8]),
        .popcount (out[28:24])
    );

endmodule
