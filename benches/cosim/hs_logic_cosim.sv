module hs_logic_cosim (
    input  logic [63:0] in,
    output logic [30:0] out
);

    hs_logic_preset preset (
        .clk           (in[32]),
        .rst_n         (in[33]),
        .hold          (in[63]),
        .q             (in[31:0]),
        .valid         (in[34]),
        .early         (in[35]),
        .late          (in[36]),
        .manual_coarse (in[42:37]),
        .manual_fine   (in[50:43]),
        .ki            (in[56:51]),
        .kp            (in[62:57]),
        .fine          (out[7:0]),
        .integ         (out[23:8]),
        .popcount      (out[28:24]),
        .inj_en        (out[29]),
        .lock          (out[30])
    );

endmodule
