// Runs of the channel model: the gain events of the transistor run, the transfer curve and the walk.
`timescale 1ns / 1ps
module channel_tb #(
    parameter string RECORD = "gain",  // gain, transfer or walk
    parameter real R1 = 20e3, R2 = 20e3,
    parameter real DELAY_1PE = 10e-9, DELAY_3PE = 9e-9, DELAY_10PE = 8.5e-9, DELAY_30PE = 8.2e-9,
    parameter real DELAY_100PE = 8e-9, GATE_LENGTH = 2.0e-6,
    parameter real CF = 10e-12, A0 = 1e4, UNITY_GAIN_FREQUENCY = 60e6, SWITCH_RESISTANCE = 1e3,
    parameter real HOLD_GAIN = 1.0, HOLD_PEDESTAL = 0.0, DROOP = 0.0,
    parameter real STEP = 100e-12
);

    localparam real PHOTOELECTRON = 0.2e-12;
    localparam real CYCLE = 3500.0;  // ns from one event to the next

    logic clk = 1'b0, rst_n = 1'b0, strobe = 1'b0, read_req = 1'b0, clear = 1'b0;
    logic anode_event = 1'b0;
    real anode_charge = 0.0;
    real out, integrator, input_node;
    logic hit, pedestal, gate, reset, sample, keep, arm, gate_fault, busy;
    logic tile_busy;

    assign tile_busy = busy;

    apugate_channel #(
        .R1(R1), .R2(R2),
        .DELAY_1PE(DELAY_1PE), .DELAY_3PE(DELAY_3PE), .DELAY_10PE(DELAY_10PE), .DELAY_30PE(DELAY_30PE),
        .DELAY_100PE(DELAY_100PE), .GATE_LENGTH(GATE_LENGTH),
        .CF(CF), .A0(A0), .UNITY_GAIN_FREQUENCY(UNITY_GAIN_FREQUENCY), .SWITCH_RESISTANCE(SWITCH_RESISTANCE),
        .HOLD_GAIN(HOLD_GAIN), .HOLD_PEDESTAL(HOLD_PEDESTAL), .DROOP(DROOP), .STEP(STEP)
    ) channel (.*);

    // CLOCK AND RESET
    initial begin
        #5;
        forever begin
            clk = 1'b1;
            #12.5 clk = 1'b0;
            #12.5;
        end
    end

    initial #50 rst_n = 1'b1;

    // CROSSING AND OPENING
    real crossing = 0.0, opening = 0.0;
    always @(input_node) if (input_node < -7e-3 && crossing == 0.0) crossing = $realtime;
    always @(negedge reset) opening = $realtime;

    // ONE EVENT
    // A hit at START, its strobe 1.0 us later, the held value read 2.0 us after the hit, then CLEAR.
    real held;
    int flagged;

    task automatic event_at(real start, real charge);
        #(start - $realtime);
        crossing = 0.0;
        anode_charge = charge;
        anode_event = 1'b1;
        #10 anode_event = 1'b0;
        #(start + 1000.0 - $realtime) strobe = 1'b1;
        #50 strobe = 1'b0;
        #(start + 1990.0 - $realtime) held = out;
        flagged = hit;
        #10 clear = 1'b1;
        #100 clear = 1'b0;
    endtask

    // RECORDS
    real first, gain;
    int hits = 0;
    string record = RECORD;
    int counts [19] = '{1, 2, 3, 4, 5, 6, 8, 10, 12, 15, 20, 25, 30, 40, 50, 60, 70, 85, 100};

    initial begin
        if (record == "gain") begin
            event_at(1600.0, 2e-12);
            first = held;
            hits += flagged;
            event_at(1600.0 + CYCLE, 10e-12);
            hits += flagged;
            gain = (held - first) / 8.0 * 1000.0;
            $display("held_first = %.6f", first);
            $display("held_large = %.6f", held);
            $display("hits = %0d", hits);
            $display("model_gain_mv_pc = %.5f", gain);
        end else if (record == "transfer") begin
            $display("# charge_pc held_v hit");
            for (int step = 1; step <= 100; step++) begin
                event_at(1600.0 + (step - 1) * CYCLE, step * PHOTOELECTRON);
                $display("%.2f %.6f %0d", step * 0.2, held, flagged);
            end
        end else if (record == "walk") begin
            $display("# photoelectrons crossing_ns opening_ns held_v hit");
            foreach (counts[i]) begin
                event_at(1600.0 + i * CYCLE, counts[i] * PHOTOELECTRON);
                $display("%0d %.3f %.3f %.6f %0d", counts[i], crossing - (1600.0 + i * CYCLE),
                         opening - crossing, held, flagged);
            end
        end else $display("Error: no record named %s", RECORD);
        $finish;
    end

endmodule
