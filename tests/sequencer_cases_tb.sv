// Sequencer cases around a timed model of the gate, ARM, KEEP and the monostable's hold-off.
`timescale 1ns / 1ps
module sequencer_cases_tb;

    localparam real PERIOD = 25.0;
    localparam real GATE_LENGTH = 2000.0;
    localparam real HOLD_OFF = 500.0;
    localparam real SET_DELAY = 12.0;

    logic clk = 1'b0, rst_n = 1'b0, strobe = 1'b0, read_req = 1'b0, clear = 1'b0;
    logic gate = 1'b0;
    logic keep, sample, arm, read_trig, hit, pedestal;
    int failures = 0;

    sequencer dut (
        .clk, .rst_n, .gate_n(~gate), .strobe, .read_req, .clear,
        .keep, .sample, .arm, .read_trig, .hit, .pedestal
    );

    always #(PERIOD / 2) clk = ~clk;

    // MONOSTABLE
    // An edge sets the gate only while the integrator is in reset and the hold-off has run out.
    logic reset_n;
    real reset_fall = -1.0e9;
    assign reset_n = gate | arm | keep;
    always @(negedge reset_n) reset_fall = $realtime;

    task automatic fire();
        if (!reset_n && $realtime - reset_fall >= HOLD_OFF) begin
            #(SET_DELAY) gate = 1'b1;
            #(GATE_LENGTH - SET_DELAY) gate = 1'b0;
        end
    endtask

    always @(posedge read_trig) fork fire(); join_none

    task automatic hit_at(real delay);
        #(delay) fork fire(); join_none
    endtask

    task automatic pulse_strobe(real width);
        strobe = 1'b1;
        #(width) strobe = 1'b0;
    endtask

    task automatic check(bit condition, string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t ns: %s", $realtime, what);
        end
    endtask

    task automatic clear_hit();
        clear = 1'b1;
        #(3 * PERIOD) clear = 1'b0;
        #(3 * PERIOD);
    endtask

    real gate_rise, sample_fall, keep_rise, sample_rise;
    always @(posedge gate) gate_rise = $realtime;
    always @(negedge sample) sample_fall = $realtime;
    always @(posedge sample) sample_rise = $realtime;
    always @(posedge keep) keep_rise = $realtime;

    initial begin
        #(3.3 * PERIOD) rst_n = 1'b1;

        // FIRST TRACK
        wait (sample);
        wait (!sample);
        #1;
        check(sample_fall - sample_rise >= 39 * PERIOD, "the first track after reset was short");
        check(!keep && !hit, "the first track raised KEEP or HIT");
        #(10 * PERIOD);

        // SHORTEST STROBE LATENCY
        // A strobe 0.1 us after the hit holds only once the gate has been open for 32 cycles.
        hit_at(0);
        #(100) pulse_strobe(30);
        wait (hit);
        check(sample_fall - gate_rise >= 32 * PERIOD, "SAMPLE fell before the network drained");
        check(!pedestal, "an event was flagged as a pedestal");
        clear_hit();
        wait (!gate);
        #(3000);

        // SHORT STROBE AT ANY PHASE
        for (int phase = 0; phase < 5; phase++) begin
            hit_at(0);
            #(1000 + 5.3 * phase) pulse_strobe(30);
            #(4 * PERIOD);
            check(keep && sample, "a 30 ns strobe was missed");
            check(keep_rise == sample_rise, "KEEP and SAMPLE rose in different cycles");
            wait (hit);
            clear_hit();
            wait (!gate);
            #(3000);
        end

        // REQUEST PENDING AT GATE END
        // The request waits for ARM and the hold-off, then fires a gate and holds a pedestal.
        hit_at(0);
        #(500) read_req = 1'b1;
        #(4 * PERIOD) read_req = 1'b0;
        wait (read_trig);
        check(!reset_n && $realtime - reset_fall >= HOLD_OFF, $sformatf("READ_TRIG came inside the hold-off (%0.1f ns after re-arm)", $realtime - reset_fall));
        wait (hit);
        check(pedestal, "the pedestal was not flagged");
        clear_hit();
        wait (!gate);
        #(3000);

        // REQUEST DURING A STROBED EVENT
        // The event is flagged as an event, and the pedestal follows it after CLEAR.
        hit_at(0);
        #(300) read_req = 1'b1;
        #(4 * PERIOD) read_req = 1'b0;
        #(600) pulse_strobe(30);
        wait (hit);
        check(!pedestal, "the event was flagged as a pedestal");
        clear_hit();
        wait (read_trig);
        // An experiment strobe during the pedestal's gate is ignored.
        #(10 * PERIOD) pulse_strobe(30);
        wait (hit);
        check(pedestal, "the pedestal after an event was not flagged");
        check(sample_rise - gate_rise >= 40 * PERIOD, "the experiment strobe was taken into the pedestal");
        clear_hit();
        wait (!gate);
        #(3000);

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(200_000);
        $display("FAIL: the cases did not finish");
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
