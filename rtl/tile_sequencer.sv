// The sequencers of a three-channel tile, which share their inputs and hold off each other's strobes.
`timescale 1ns / 1ps
module tile_sequencer #(
    parameter int PEDESTAL_DELAY = 40
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       strobe,
    input  logic       read_req,
    input  logic       clear,
    input  logic [2:0] gate_n,      // channels A, B and C from bit 0
    output logic [2:0] keep,
    output logic [2:0] sample,
    output logic [2:0] arm,
    output logic [2:0] read_trig,
    output logic [2:0] hit,
    output logic [2:0] pedestal,
    output logic [2:0] gate_fault,
    output logic       busy         // some channel is busy
);

    logic [2:0] channel_busy;

    assign busy = |channel_busy;

    for (genvar i = 0; i < 3; i++) begin : channel
        sequencer #(.PEDESTAL_DELAY(PEDESTAL_DELAY)) core (
            .clk, .rst_n, .gate_n(gate_n[i]), .strobe, .read_req, .clear, .tile_busy(busy),
            .keep(keep[i]), .sample(sample[i]), .arm(arm[i]), .read_trig(read_trig[i]), .hit(hit[i]),
            .pedestal(pedestal[i]), .gate_fault(gate_fault[i]), .busy(channel_busy[i])
        );
    end

endmodule
