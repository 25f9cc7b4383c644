// Timed real-number model of one Apugate channel around the sequencer as built.
`timescale 1ns / 1ps
module apugate_channel #(
    // BOARD
    parameter real NETWORK_CAPACITANCE  = 10e-12,
    parameter real RETURN_RESISTANCE    = 1e6,
    parameter real COUPLING_CAPACITANCE = 100e-9,
    parameter real PMT_RISE             = 3e-9,
    parameter real PMT_FALL             = 15e-9,
    // DIVIDER
    parameter real R1 = 20e3,
    parameter real R2 = 20e3,
    // CORE
    // Delay from IN crossing the threshold to the reset switch opening, at 1 to 100 photoelectrons.
    parameter real THRESHOLD    = 7e-3,
    parameter real DELAY_1PE    = 10e-9,
    parameter real DELAY_3PE    = 9e-9,
    parameter real DELAY_10PE   = 8.5e-9,
    parameter real DELAY_30PE   = 8.2e-9,
    parameter real DELAY_100PE  = 8e-9,
    parameter real GATE_LENGTH  = 2.0e-6,
    parameter real HOLDOFF      = 500e-9,
    // INTEGRATOR
    parameter real CF                   = 10e-12,
    parameter real A0                   = 1e4,
    parameter real UNITY_GAIN_FREQUENCY = 60e6,
    parameter real SWITCH_RESISTANCE    = 1e3,
    parameter real VCM                  = 1.2,
    // HOLD
    parameter real HOLD_GAIN     = 1.0,
    parameter real HOLD_PEDESTAL = 0.0,    // held OUT less INT at INT = VCM
    parameter real DROOP         = 0.0,    // V/s in hold
    parameter real TRACK_TIME    = 20e-9,  // 5 kOhm and 3 pF with the buffer
    // SEQUENCER
    parameter int  PEDESTAL_DELAY = 40,
    // SOLVER
    parameter real STEP = 100e-12
) (
    input  logic clk,
    input  logic rst_n,
    input  logic strobe,
    input  logic read_req,
    input  logic clear,
    input  logic tile_busy,     // some channel of the tile is busy; a lone channel ties it to busy
    input  logic anode_event,   // a PMT event of anode_charge starts on each rising edge
    input  real  anode_charge,  // C
    output real  out,           // V
    output real  integrator,    // INT, V
    output real  input_node,    // IN less its rest level, V
    output logic hit,
    output logic pedestal,
    output logic gate,
    output logic reset,         // reset switch closed
    output logic sample,
    output logic keep,
    output logic arm,
    output logic gate_fault,
    output logic busy
);

    localparam real PI = 3.14159265358979;
    localparam real PHOTOELECTRON = 0.2e-12;
    localparam int  SLOTS = 16;

    // SEQUENCER
    logic read_trig;

    sequencer #(.PEDESTAL_DELAY(PEDESTAL_DELAY)) sequencer (
        .clk, .rst_n, .gate_n(~gate), .strobe, .read_req, .clear, .tile_busy,
        .keep, .sample, .arm, .read_trig, .hit, .pedestal, .gate_fault, .busy
    );

    // PMT EVENTS
    // Each event is a linear rise and an exponential fall that carry its charge, drawn from the anode.
    real event_start [SLOTS];
    real event_charge [SLOTS];
    int  next_slot = 0;

    initial for (int i = 0; i < SLOTS; i++) begin
        event_start[i]  = -1.0;
        event_charge[i] = 0.0;
    end

    always @(posedge anode_event) begin
        event_start[next_slot]  = $realtime * 1e-9;
        event_charge[next_slot] = anode_charge;
        next_slot = (next_slot + 1) % SLOTS;
    end

    function automatic real pmt_current(real t);
        real total = 0.0;
        for (int i = 0; i < SLOTS; i++) begin
            real age = t - event_start[i];
            real peak = event_charge[i] / (0.5 * PMT_RISE + PMT_FALL);
            if (event_start[i] < 0.0 || age < 0.0 || age > PMT_RISE + 40.0 * PMT_FALL) continue;
            if (age < PMT_RISE) total += peak * age / PMT_RISE;
            else total += peak * $exp(-(age - PMT_RISE) / PMT_FALL);
        end
        return total;
    endfunction

    // The delay table is read by the charge of the latest event, linearly in its logarithm.
    function automatic real core_delay(real charge);
        real points [5] = '{1.0, 3.0, 10.0, 30.0, 100.0};
        real delays [5] = '{DELAY_1PE, DELAY_3PE, DELAY_10PE, DELAY_30PE, DELAY_100PE};
        real photoelectrons = charge / PHOTOELECTRON;
        if (photoelectrons <= points[0]) return delays[0];
        for (int i = 1; i < 5; i++)
            if (photoelectrons <= points[i])
                return delays[i - 1] + (delays[i] - delays[i - 1])
                       * $ln(photoelectrons / points[i - 1]) / $ln(points[i] / points[i - 1]);
        return delays[4];
    endfunction

    // STATE
    real anode_node = 0.0;       // anode less its rest level
    real coupling_voltage = 0.0; // across the 100 nF, less its rest level
    real feedback_charge = 0.0;  // on Cf, SUM side
    real integrator_output = 0.0;
    real summing_node = 0.0;
    real divider_current = 0.0;  // through R2 into SUM
    real held = VCM + HOLD_PEDESTAL;
    real now = 0.0;

    real open_at = -1.0, close_at = -1.0, rearmed_at = -1.0e3;
    logic comparator = 1'b0, comparator_last = 1'b0;

    assign input_node = anode_node - coupling_voltage;
    assign integrator = VCM + integrator_output;
    assign out = held;

    initial begin
        gate  = 1'b0;
        reset = 1'b1;
    end

    // EQUATIONS
    always begin
        #(STEP * 1e9);
        now = $realtime * 1e-9;

        // Network: C_net on the anode, its return, the coupling capacitor into IN, and R1 and R2.
        begin
            real coupling_current, input_voltage;
            input_voltage    = anode_node - coupling_voltage;
            summing_node     = integrator_output + feedback_charge / CF;
            divider_current  = (input_voltage - summing_node) / R2;
            coupling_current = input_voltage / R1 + divider_current;
            anode_node += STEP * (-pmt_current(now) - anode_node / RETURN_RESISTANCE - coupling_current)
                          / NETWORK_CAPACITANCE;
            coupling_voltage += STEP * coupling_current / COUPLING_CAPACITANCE;
        end

        // Integrator: R2's current into Cf, less what the closed switch passes; a one-pole amplifier.
        begin
            real switch_current;
            switch_current = reset ? feedback_charge / CF / SWITCH_RESISTANCE : 0.0;
            feedback_charge += STEP * (divider_current - switch_current);
            integrator_output += -STEP * 2.0 * PI * UNITY_GAIN_FREQUENCY
                                 * (summing_node + integrator_output / A0);
        end

        // Comparator and monostable: an edge sets the gate once the hold-off after re-arm has run out.
        comparator_last = comparator;
        comparator = (input_node < -THRESHOLD) || read_trig;
        if (comparator && !comparator_last && !gate && open_at < 0.0 && reset
            && now - rearmed_at >= HOLDOFF)
            open_at = now + (read_trig ? DELAY_100PE : core_delay(latest_charge(now)));
        if (open_at >= 0.0 && now >= open_at) begin
            gate     = 1'b1;
            close_at = open_at + GATE_LENGTH;
            open_at  = -1.0;
        end
        if (gate && now >= close_at) gate = 1'b0;

        // Reset waits for the sequencer: the switch closes once GATE, ARM and KEEP are all low.
        if (!reset && !(gate || arm || keep)) begin
            reset      = 1'b1;
            rearmed_at = now;
        end else if (reset && gate) reset = 1'b0;

        // Hold: OUT tracks INT through the series resistor while SAMPLE is high, and droops once held.
        if (sample)
            held += STEP / TRACK_TIME
                    * (VCM + HOLD_PEDESTAL + HOLD_GAIN * integrator_output - held);
        else held += STEP * DROOP;
    end

    function automatic real latest_charge(real t);
        real latest = -1.0, charge = 0.0;
        for (int i = 0; i < SLOTS; i++)
            if (event_start[i] >= 0.0 && event_start[i] <= t && event_start[i] > latest) begin
                latest = event_start[i];
                charge = event_charge[i];
            end
        return charge;
    endfunction

endmodule
