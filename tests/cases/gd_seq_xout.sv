// gd_seq with the reset branch of its shift register left out, so its outputs stay unknown in reset
module gd_seq (
    input  logic CLK,
    input  logic PD,
    input  logic BIASOK,
    output logic RST,
    output logic READY,
    output logic CLKEN
);

    logic       awake;
    logic [4:0] stage;

    assign awake = BIASOK & ~PD;

    always_ff @(posedge CLK)
        if (awake) stage <= {stage[3:0], 1'b1};

    assign CLKEN = stage[1];
    assign RST   = ~stage[3];
    assign READY = stage[4];

endmodule
