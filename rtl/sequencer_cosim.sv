// The sequencer of one channel with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps
module sequencer_cosim (
    input  logic [5:0] inputs,   // clk rst_n gate_n strobe read_req clear, from bit 0
    output logic [6:0] outputs   // keep sample arm read_trig hit pedestal gate_fault, from bit 0
);

    // A single channel is its own tile, so its busy state alone holds off the strobe.
    logic busy;

    sequencer core (
        .clk       (inputs[0]),
        .rst_n     (inputs[1]),
        .gate_n    (inputs[2]),
        .strobe    (inputs[3]),
        .read_req  (inputs[4]),
        .clear     (inputs[5]),
        .tile_busy (busy),
        .keep      (outputs[0]),
        .sample    (outputs[1]),
        .arm       (outputs[2]),
        .read_trig (outputs[3]),
        .hit       (outputs[4]),
        .pedestal  (outputs[5]),
        .gate_fault(outputs[6]),
        .busy      (busy)
    );

endmodule
