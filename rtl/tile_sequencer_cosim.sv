// The tile's sequencers with one input and one output vector, for ngspice's d_cosim.
`timescale 1ns / 1ps
module tile_sequencer_cosim (
    input  logic [7:0]  inputs,   // clk rst_n strobe read_req clear gate_n_a gate_n_b gate_n_c, from bit 0
    output logic [20:0] outputs   // keep sample arm read_trig hit pedestal gate_fault of A, then B and C, from bit 0
);

    logic [2:0] keep, sample, arm, read_trig, hit, pedestal, gate_fault;

    tile_sequencer tile (
        .clk      (inputs[0]),
        .rst_n    (inputs[1]),
        .strobe   (inputs[2]),
        .read_req (inputs[3]),
        .clear    (inputs[4]),
        .gate_n   (inputs[7:5]),
        .keep, .sample, .arm, .read_trig, .hit, .pedestal, .gate_fault,
        .busy     ()
    );

    for (genvar i = 0; i < 3; i++) begin : channel
        assign outputs[7*i +: 7] = {gate_fault[i], pedestal[i], hit[i], read_trig[i], arm[i], sample[i], keep[i]};
    end

endmodule
