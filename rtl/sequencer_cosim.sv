// The sequencer with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps
module sequencer_cosim (
    input  logic [5:0] inputs,   // clk rst_n gate_n strobe read_req clear, from bit 0
    output logic [5:0] outputs   // keep sample arm read_trig hit pedestal, from bit 0
);

    sequencer core (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .gate_n   (inputs[2]),
        .strobe   (inputs[3]),
        .read_req (inputs[4]),
        .clear    (inputs[5]),
        .keep     (outputs[0]),
        .sample   (outputs[1]),
        .arm      (outputs[2]),
        .read_trig(outputs[3]),
        .hit      (outputs[4]),
        .pedestal (outputs[5])
    );

endmodule
