// Wake-up sequencer. It is held in reset while PD is high or BIASOK is low, with CLKEN low, RST high and
// READY low. We synchronise the release of that reset in two flops clocked on CLK rising and then shift it
// through three more, so CLKEN rises when the second flop sets, RST falls two clocks later and READY rises
// on the clock after that.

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

    // release shift register
    always_ff @(posedge CLK or negedge awake) begin
        if (!awake) stage <= '0;
        else        stage <= {stage[3:0], 1'b1};
    end

    assign CLKEN = stage[1];
    assign RST   = ~stage[3];
    assign READY = stage[4];

endmodule
