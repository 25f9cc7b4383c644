// Self-checking bench of the sequencer around the timed model of the channel.
`timescale 1ns / 1ps
module sequencer_tb;

    localparam real PERIOD = 25.0;
    localparam real FIRST_EDGE = 5.0;
    localparam real TOLERANCE = 2e-3;        // V, the band of the strobe latency rows
    localparam real SETTLED = 0.1e-3;        // V, OUT may not move after HIT
    localparam real REFERENCE_CHARGE = 10e-12;
    localparam real GAIN_LOW = 44e-3 / 1e-12;   // V/C, a loose band around the expected 49 mV/pC
    localparam real GAIN_HIGH = 54e-3 / 1e-12;
    localparam int  HIT_TIMEOUT = 80;        // cycles from a strobe or a pedestal gate to HIT
    localparam int  LATE_TIMEOUT = 30;       // cycles from a strobe after the network drained to HIT
    localparam int  TRIGGER_TIMEOUT = 120;   // cycles from a gate's end to READ_TRIG

    logic clk = 1'b0, rst_n = 1'b0, strobe = 1'b0, read_req = 1'b0, clear = 1'b0;
    logic anode_event = 1'b0;
    real anode_charge = 0.0;
    real out, integrator, input_node;
    logic hit, pedestal, gate, reset, sample, keep, arm, gate_fault, busy;
    logic tile_busy;

    apugate_channel channel (.*);

    // NEIGHBOUR
    // The sequencer of a second channel of the tile, whose gate the bench drives. It shares CLK, RST_N,
    // STROBE and CLEAR and the tile's busy line. It is sent no pedestal request, so the pedestal cases run
    // as on a lone channel.
    logic neighbour_gate = 1'b0;
    logic neighbour_keep, neighbour_sample, neighbour_arm, neighbour_trigger, neighbour_hit, neighbour_pedestal;
    logic neighbour_fault, neighbour_busy;

    assign tile_busy = busy | neighbour_busy;

    sequencer neighbour (
        .clk, .rst_n, .gate_n(~neighbour_gate), .strobe, .read_req(1'b0), .clear, .tile_busy,
        .keep(neighbour_keep), .sample(neighbour_sample), .arm(neighbour_arm), .read_trig(neighbour_trigger),
        .hit(neighbour_hit), .pedestal(neighbour_pedestal), .gate_fault(neighbour_fault), .busy(neighbour_busy)
    );

    // CLOCK AND RESET
    initial begin
        #(FIRST_EDGE);
        forever begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            #(PERIOD / 2);
        end
    end

    initial #50 rst_n = 1'b1;

    // MONITORS
    int failures = 0;
    string case_name = "first track";
    int hit_rises = 0, pedestal_rises = 0, sample_rises = 0, gate_rises = 0, trigger_rises = 0;
    real held_at_hit = 0.0;
    logic pedestal_at_hit = 1'b0;
    real hit_rise = 0.0, sample_rise = 0.0, sample_fall = 0.0, keep_rise = 0.0, keep_fall = 0.0;
    real gate_rise = 0.0, gate_fall = 0.0, rearm = 0.0, trigger_rise = 0.0;
    logic reset_at_trigger = 1'b0;

    always @(posedge hit) begin
        hit_rises++;
        hit_rise = $realtime;
        held_at_hit = out;
        pedestal_at_hit = pedestal;
    end

    always @(posedge pedestal) pedestal_rises++;

    int fault_rises = 0, neighbour_sample_rises = 0, neighbour_hit_rises = 0;
    always @(posedge gate_fault) fault_rises++;
    always @(posedge neighbour_sample) neighbour_sample_rises++;
    always @(posedge neighbour_hit) neighbour_hit_rises++;

    always @(posedge sample) begin
        sample_rises++;
        sample_rise = $realtime;
    end

    always @(negedge sample) sample_fall = $realtime;
    always @(posedge keep) keep_rise = $realtime;
    always @(negedge keep) keep_fall = $realtime;

    always @(posedge gate) begin
        gate_rises++;
        gate_rise = $realtime;
    end

    always @(negedge gate) gate_fall = $realtime;
    always @(posedge reset) rearm = $realtime;

    always @(posedge channel.read_trig) begin
        trigger_rises++;
        trigger_rise = $realtime;
        reset_at_trigger = reset;
    end

    // CHECKS
    task automatic check(bit condition, string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns, %s: %s", $realtime, case_name, what);
        end
    endtask

    task automatic check_counts(int hits, int pedestals, int gates);
        check(hit_rises == hits && pedestal_rises == pedestals && gate_rises == gates,
              $sformatf("%0d HIT, %0d PEDESTAL and %0d gates, expected %0d, %0d and %0d",
                        hit_rises, pedestal_rises, gate_rises, hits, pedestals, gates));
    endtask

    function automatic real magnitude(real value);
        return value < 0.0 ? -value : value;
    endfunction

    // Outside the cases of the tile and of the gate limit, the neighbour takes nothing and no gate is too
    // old. Those cases clear these counts once they have checked them.
    task automatic check_quiet();
        check(fault_rises == 0 && neighbour_sample_rises == 0 && neighbour_hit_rises == 0,
              $sformatf("GATE_FAULT rose %0d times, the neighbour's SAMPLE %0d and its HIT %0d times",
                        fault_rises, neighbour_sample_rises, neighbour_hit_rises));
    endtask

    task automatic start_case(string name);
        check_quiet();
        case_name = name;
        hit_rises = 0;
        pedestal_rises = 0;
        sample_rises = 0;
        gate_rises = 0;
        trigger_rises = 0;
        fault_rises = 0;
        neighbour_sample_rises = 0;
        neighbour_hit_rises = 0;
    endtask

    // Reference values, measured in the bench.
    real rest = 0.0, gain = 0.0, gate_length = 0.0;

    task automatic check_held(real charge);
        real expected;
        expected = rest + gain * charge;
        $display("%s: held %0.5f V, expected %0.5f V", case_name, held_at_hit, expected);
        check(magnitude(held_at_hit - expected) <= TOLERANCE,
              $sformatf("held %0.4f V for %0.1f pC, expected %0.4f V", held_at_hit, charge * 1e12, expected));
    endtask

    // The hold must be closed and settled when HIT rises, and KEEP must cover SAMPLE.
    task automatic check_hold_sequence();
        check(keep_rise == sample_rise, "KEEP and SAMPLE rose at different times");
        check(keep_fall > sample_fall, "KEEP fell before SAMPLE");
        check(hit_rise > keep_fall && !sample && !keep, "HIT rose before the hold was closed");
        repeat (8) @(negedge clk);
        check(magnitude(out - held_at_hit) <= SETTLED,
              $sformatf("OUT moved from %0.4f V to %0.4f V after HIT", held_at_hit, out));
    endtask

    // STIMULUS
    function automatic real edge_after(real time_ns);
        return FIRST_EDGE + PERIOD * ($floor((time_ns - FIRST_EDGE) / PERIOD) + 1.0);
    endfunction

    task automatic wait_until(real time_ns);
        if (time_ns > $realtime) #(time_ns - $realtime);
    endtask

    // Hits start 2 ns after a clock edge, so that a gate of the reference length ends mid-cycle.
    task automatic pmt_hit(real charge, output real onset);
        onset = edge_after($realtime);
        wait_until(onset + 2.0);
        anode_charge = charge;
        anode_event = 1'b1;
        #10 anode_event = 1'b0;
    endtask

    task automatic pulse_strobe();
        strobe = 1'b1;
        #50 strobe = 1'b0;
    endtask

    task automatic request_pedestal();
        read_req = 1'b1;
        #(4 * PERIOD) read_req = 1'b0;
    endtask

    task automatic clear_hit();
        clear = 1'b1;
        #(3 * PERIOD) clear = 1'b0;
        repeat (4) @(negedge clk);
        check(!hit && !pedestal, "CLEAR did not drop HIT and PEDESTAL");
    endtask

    task automatic wait_hit(int cycles, output bit seen);
        for (int i = 0; i < cycles && !hit; i++) @(negedge clk);
        seen = hit;
    endtask

    // The next hit waits for the re-arm and the monostable's hold-off after it.
    task automatic wait_rearmed();
        wait (!gate && !arm && !keep && reset);
        wait_until(rearm + channel.HOLDOFF * 1e9 + 100.0);
    endtask

    // ORDINARY EVENT
    task automatic ordinary_event(real charge, real latency, real phase);
        real onset;
        bit seen;
        start_case($sformatf("%0.1f pC strobed %0.0f ns after the hit at phase %0.3f ns",
                             charge * 1e12, latency, phase));
        pmt_hit(charge, onset);
        wait_until(onset + latency + phase);
        pulse_strobe();
        wait_hit(HIT_TIMEOUT, seen);
        check(seen, "no HIT");
        if (seen) begin
            check(!pedestal_at_hit, "the event was flagged as a pedestal");
            check_held(charge);
            check(sample_fall - gate_rise >= 32 * PERIOD, "SAMPLE fell before the network drained");
            check_hold_sequence();
            clear_hit();
        end
        check_counts(1, 0, 1);
        wait_rearmed();
    endtask

    // STROBE AT THE END OF A GATE
    // The strobe is sampled first a whole number of cycles from the clock edge that samples the gate's
    // fall, so its synchronised edge meets the synchronised gate's fall at that distance. An event there
    // is either held whole and flagged or not flagged.
    task automatic gate_end_event(real charge, int cycles);
        real onset, fall, sampling_edge;
        bit seen;
        string distance, timing;
        if (cycles == 1 || cycles == -1) distance = "one cycle";
        else distance = $sformatf("%0d cycles", cycles < 0 ? -cycles : cycles);
        if (cycles > 0) timing = {"the gate falling ", distance, " before the strobe"};
        else if (cycles < 0) timing = {"the gate falling ", distance, " after the strobe"};
        else timing = "the gate falling in the strobe's cycle";
        start_case($sformatf("%0.1f pC with %s", charge * 1e12, timing));
        pmt_hit(charge, onset);
        wait (gate);
        fall = gate_rise + gate_length;
        sampling_edge = edge_after(fall);
        check(sampling_edge - fall > 2.0 && sampling_edge - fall < PERIOD - 2.0,
              "the gate does not end mid-cycle, so the strobe's cycle is ambiguous");
        wait_until(sampling_edge + cycles * PERIOD - 10.0);
        pulse_strobe();
        wait_hit(LATE_TIMEOUT, seen);
        check(gate_fall > gate_rise && magnitude(gate_fall - fall) < 1.0,
              $sformatf("the gate ended at %0.1f ns, expected %0.1f ns", gate_fall, fall));
        if (seen) $display("%s: held and flagged", case_name);
        else $display("%s: not flagged", case_name);
        if (seen) begin
            check(!pedestal_at_hit, "the event was flagged as a pedestal");
            check_held(charge);
            check_hold_sequence();
            clear_hit();
        end
        check(hit_rises <= 1 && pedestal_rises == 0 && gate_rises == 1,
              $sformatf("%0d HIT, %0d PEDESTAL and %0d gates, expected at most 1, 0 and 1",
                        hit_rises, pedestal_rises, gate_rises));
        wait_rearmed();
    endtask

    // PEDESTAL
    // From READ_TRIG, a pedestal's gate must open, an experiment strobe during it must be ignored,
    // and the internal strobe must hold the rest level with PEDESTAL and HIT.
    task automatic serve_pedestal();
        bit seen;
        real opened;
        for (int i = 0; i < TRIGGER_TIMEOUT && !channel.read_trig; i++) @(negedge clk);
        check(channel.read_trig, "no READ_TRIG");
        if (!channel.read_trig) return;
        check(reset_at_trigger, "READ_TRIG came while the integrator was out of reset");
        check(!reset_at_trigger || trigger_rise - rearm >= channel.HOLDOFF * 1e9,
              $sformatf("READ_TRIG came %0.1f ns after the re-arm, inside the hold-off", trigger_rise - rearm));
        repeat (6) @(negedge clk);
        check(gate, "no gate after READ_TRIG");
        if (!gate) return;
        opened = gate_rise;
        wait_until(opened + 10 * PERIOD);
        pulse_strobe();
        wait_hit(HIT_TIMEOUT + channel.PEDESTAL_DELAY, seen);
        check(seen, "no HIT after the pedestal's gate");
        if (!seen) return;
        check(pedestal_at_hit, "the pedestal was not flagged");
        check(sample_rise - opened >= channel.PEDESTAL_DELAY * PERIOD,
              "the experiment strobe was taken into the pedestal");
        check_held(0.0);
        check_hold_sequence();
        clear_hit();
    endtask

    // HIT AFTER AN UNSTROBED GATE
    // A 20 pC hit with no strobe, then a hit a set time after the re-arm that ends its gate, strobed
    // mid-cycle about 1.0 us later. The clock edge after the strobe rises samples STROBE and GATE_N
    // together, and the sequencer takes the strobe two edges later if the gate was high there. HIT must
    // rise exactly when it was, holding the new hit's charge and nothing of the 20 pC.
    //
    // The model re-arms once GATE, ARM and KEEP are all low, and then takes no comparator edge for
    // HOLDOFF (500 ns), so a hit inside the hold-off opens no gate at all. The earliest gate after an
    // unstrobed one therefore opens ARM's fall, the hold-off and the core's delay after it closed, as in
    // the circuit. The model reproduces the pile-up bench at tt and fast_hot, where hits 50 and 300 ns
    // after the re-arm open no gate and one 600 ns after it does. It cannot reproduce slow_cold, whose
    // 766 ns hold-off leaves the 600 ns hit out, nor a gate that reopens sooner than that after the last
    // one closed, which neither the model nor the circuit makes. The model judges its hold-off at the
    // threshold crossing, so it leaves 2 pC 2 ns before the end and 0.2 pC 10 ns before it, which the
    // circuit takes at every corner (holdoff_2pc and holdoff_0p2pc). The cases up to the end of the
    // hold-off must therefore only agree with their gate.
    typedef enum {NO_GATE, GATE, EITHER} opening_t;

    task automatic hit_after_unstrobed_gate(real charge, real delay, bit from_holdoff_end, opening_t opening);
        real onset, rearmed, holdoff_end, previous, expected, sampling_edge;
        bit seen, open;
        string timing;
        holdoff_end = channel.HOLDOFF * 1e9;
        if (!from_holdoff_end) timing = $sformatf("%0.0f ns after the re-arm", delay);
        else if (delay < 0.0) timing = $sformatf("%0.0f ns before the end of the hold-off", -delay);
        else if (delay > 0.0) timing = $sformatf("%0.0f ns after the end of the hold-off", delay);
        else timing = "at the end of the hold-off";
        start_case($sformatf("%0.1f pC %s that follows an unstrobed 20 pC gate", charge * 1e12, timing));
        pmt_hit(20e-12, onset);
        wait (gate);
        wait (!gate);
        wait (reset);
        rearmed = $realtime;
        previous = out;
        expected = rest + gain * charge;
        onset = rearmed + delay + (from_holdoff_end ? holdoff_end : 0.0);
        wait_until(onset);
        anode_charge = charge;
        anode_event = 1'b1;
        #10 anode_event = 1'b0;

        // STROBE
        sampling_edge = edge_after(onset + 1000.0);
        wait_until(sampling_edge - PERIOD / 2);
        pulse_strobe();
        wait_hit(HIT_TIMEOUT, seen);
        check(magnitude(sampling_edge - gate_rise) > 1.0 && magnitude(sampling_edge - gate_fall) > 1.0,
              "the gate switched within 1 ns of the edge that samples the strobe");
        open = gate_rise < sampling_edge && (gate_fall < gate_rise || gate_fall > sampling_edge);
        if (gate_rises != 2) $display("%s: no gate", case_name);
        else if (open) $display("%s: gate opened %0.1f ns after the end of the hold-off and open at the strobe",
                                case_name, gate_rise - rearmed - holdoff_end);
        else $display("%s: gate opened %0.1f ns after the end of the hold-off and closed at the strobe",
                      case_name, gate_rise - rearmed - holdoff_end);

        // HIT AGAINST THE GATE
        if (open) begin
            check(seen, "no HIT although the gate was open at the strobe");
            if (seen) begin
                check(magnitude(previous - expected) > 2 * TOLERANCE,
                      "OUT already held this charge's level, so the case cannot show which event was held");
                check(!pedestal_at_hit, "the hit was flagged as a pedestal");
                check(magnitude(sample_rise - sampling_edge - 2 * PERIOD) < 0.01,
                      $sformatf("SAMPLE rose %0.1f ns after the edge that sampled the strobe, expected %0.1f ns",
                                sample_rise - sampling_edge, 2 * PERIOD));
                check_held(charge);
                check(sample_fall - gate_rise >= 32 * PERIOD, "SAMPLE fell before the network drained");
                check_hold_sequence();
                clear_hit();
            end
        end else begin
            check(!seen && sample_rises == 0, "HIT or SAMPLE rose although no gate was open at the strobe");
            check(magnitude(out - previous) <= SETTLED,
                  $sformatf("OUT moved from %0.4f V to %0.4f V with no gate at the strobe", previous, out));
        end
        check(opening != GATE || gate_rises == 2, "the hit opened no gate");
        check(opening != NO_GATE || gate_rises == 1, "the hit opened a gate inside the hold-off");
        check(gate_rises <= 2 && hit_rises <= 1 && pedestal_rises == 0,
              $sformatf("%0d gates, %0d HIT and %0d PEDESTAL, expected at most 2, 1 and 0",
                        gate_rises, hit_rises, pedestal_rises));
        wait_rearmed();
    endtask


    // SHARED CLEAR
    // The neighbour's gate opens 2 ns after a clock edge and lasts 2.0 us, as a hit's would.
    task automatic neighbour_hit_gate(output real opened);
        opened = edge_after($realtime) + 2.0;
        wait_until(opened);
        neighbour_gate = 1'b1;
        fork
            #(2000.0) neighbour_gate = 1'b0;
        join_none
    endtask

    task automatic wait_neighbour_rearmed();
        wait (!neighbour_gate && !neighbour_arm && !neighbour_keep);
        #(channel.HOLDOFF * 1e9 + 100.0);
    endtask

    // This channel holds strobe S1's event when the neighbour's gate opens and S2 arrives. The CLEAR that
    // answers S1 would drop the neighbour's HIT for S2, so the neighbour must refuse S2, and CLEAR then drops
    // this channel's HIT alone. The neighbour's next event is taken as usual, and a strobe that finds both
    // gates open while the tile is free is taken by both.
    task automatic shared_clear();
        real onset, opened, held;
        bit seen;
        start_case("strobe on the neighbour while this channel waits for CLEAR");
        pmt_hit(3e-12, onset);
        wait_until(onset + 1000.0);
        pulse_strobe();
        wait_hit(HIT_TIMEOUT, seen);
        check(seen && !pedestal_at_hit, "S1 was not held as an event");
        if (!seen) return;
        check_held(3e-12);
        check_hold_sequence();
        check(busy && tile_busy && !neighbour_busy, "the tile's busy line does not show this channel waiting");
        held = out;
        neighbour_hit_gate(opened);
        wait_until(opened + 1000.0);
        pulse_strobe();
        repeat (LATE_TIMEOUT) @(negedge clk);
        check(neighbour_sample_rises == 0 && neighbour_hit_rises == 0 && !neighbour_keep,
              "the neighbour took S2 while this channel waited for CLEAR");
        check(hit && magnitude(out - held) <= SETTLED, "S2 moved this channel's HIT or OUT");
        if (neighbour_sample_rises == 0) $display("%s: refused on the neighbour", case_name);
        clear_hit();
        check(!neighbour_hit && !busy && !tile_busy, "CLEAR left a HIT or the tile busy");
        check_counts(1, 0, 1);
        neighbour_sample_rises = 0;
        neighbour_hit_rises = 0;
        wait (!neighbour_gate);
        wait_neighbour_rearmed();
        wait_rearmed();

        start_case("the neighbour's next event");
        neighbour_hit_gate(opened);
        wait_until(opened + 1000.0);
        pulse_strobe();
        for (int i = 0; i < HIT_TIMEOUT && !neighbour_hit; i++) @(negedge clk);
        check(neighbour_hit && !neighbour_pedestal && neighbour_sample_rises == 1,
              "the neighbour did not take its next strobe");
        check(sample_rises == 0 && hit_rises == 0 && !keep, "this channel took a strobe with no gate");
        check(tile_busy && !busy, "the tile's busy line does not show the neighbour waiting");
        if (neighbour_hit) $display("%s: taken on the neighbour", case_name);
        clear = 1'b1;
        #(3 * PERIOD) clear = 1'b0;
        repeat (4) @(negedge clk);
        check(!neighbour_hit && !tile_busy, "CLEAR did not drop the neighbour's HIT");
        check_counts(0, 0, 0);
        neighbour_sample_rises = 0;
        neighbour_hit_rises = 0;
        wait (!neighbour_gate);
        wait_neighbour_rearmed();

        start_case("strobe on both channels' gates");
        pmt_hit(5e-12, onset);
        neighbour_gate = 1'b1;
        fork
            #(2000.0) neighbour_gate = 1'b0;
        join_none
        wait_until(onset + 1000.0);
        pulse_strobe();
        wait_hit(HIT_TIMEOUT, seen);
        repeat (2) @(negedge clk);
        check(seen && neighbour_hit && neighbour_sample_rises == 1, "the strobe was not taken by both channels");
        if (seen) begin
            check(!pedestal_at_hit, "the event was flagged as a pedestal");
            check_held(5e-12);
            check_hold_sequence();
            clear_hit();
            check(!neighbour_hit, "CLEAR did not drop the neighbour's HIT");
        end
        check_counts(1, 0, 1);
        neighbour_sample_rises = 0;
        neighbour_hit_rises = 0;
        wait (!neighbour_gate);
        wait_neighbour_rearmed();
        wait_rearmed();
    endtask

    // PEDESTAL BEHIND A NEIGHBOUR
    // A pedestal request that arrives while the neighbour holds an event waits for CLEAR, and is served
    // after it.
    task automatic pedestal_behind_neighbour();
        real opened;
        start_case("pedestal request while the neighbour waits for CLEAR");
        neighbour_hit_gate(opened);
        wait_until(opened + 1000.0);
        pulse_strobe();
        for (int i = 0; i < HIT_TIMEOUT && !neighbour_hit; i++) @(negedge clk);
        check(neighbour_hit && neighbour_sample_rises == 1, "the neighbour did not take its strobe");
        request_pedestal();
        repeat (TRIGGER_TIMEOUT) @(negedge clk);
        check(trigger_rises == 0 && !busy, "the request was served while the neighbour waited for CLEAR");
        clear = 1'b1;
        #(3 * PERIOD) clear = 1'b0;
        check(!neighbour_hit, "CLEAR did not drop the neighbour's HIT");
        serve_pedestal();
        check_counts(1, 1, 1);
        neighbour_sample_rises = 0;
        neighbour_hit_rises = 0;
        wait (!neighbour_gate);
        wait_neighbour_rearmed();
        wait_rearmed();
    endtask

    // GATE LIMIT
    // With RMONO open the gate ends only on the monostable's floor current, long after the longest legal
    // gate of 100 cycles (2.5 us). The bench stretches one gate to 4 us in the model. A strobe 2.3 us into
    // it is still taken. One 3 us into it must be refused and raise GATE_FAULT, which stands until CLEAR's
    // rising edge, through the gate's end and the re-arm.
    task automatic long_gate(real charge, real latency, bit refused);
        real onset, held;
        bit seen;
        start_case($sformatf("%0.1f pC strobed %0.0f ns into a 4 us gate", charge * 1e12, latency));
        held = out;
        pmt_hit(charge, onset);
        wait (gate);
        channel.close_at += 4.0e-6 - channel.GATE_LENGTH;
        wait_until(onset + latency);
        pulse_strobe();
        wait_hit(HIT_TIMEOUT, seen);
        if (!refused) begin
            check(seen && !pedestal_at_hit && fault_rises == 0, "the strobe was not taken as an event");
            if (seen) begin
                check_held(charge);
                check_hold_sequence();
                clear_hit();
            end
        end else begin
            check(!seen && sample_rises == 0 && !keep, "the strobe was taken on an expired gate");
            check(gate_fault && fault_rises == 1, "GATE_FAULT did not rise");
            check(magnitude(out - held) <= SETTLED, "the refused strobe moved OUT");
            if (!seen && gate_fault) $display("%s: refused and flagged", case_name);
            wait (!gate);
            check(gate_fault, "GATE_FAULT fell before CLEAR");
            wait_rearmed();
            check(gate_fault && !hit && sample_rises == 0, "GATE_FAULT fell before CLEAR, or HIT rose");
            clear = 1'b1;
            repeat (4) @(negedge clk);
            check(!gate_fault, "CLEAR did not drop GATE_FAULT");
            clear = 1'b0;
            fault_rises = 0;
        end
        wait (!gate);
        check(magnitude(gate_fall - gate_rise - 4000.0) < 1.0,
              $sformatf("the gate lasted %0.1f ns, expected 4000 ns", gate_fall - gate_rise));
        check_counts(refused ? 0 : 1, 0, 1);
        wait_rearmed();
    endtask

    initial begin
        real onset, held;
        bit seen;

        // FIRST TRACK
        wait (sample);
        wait (!sample);
        #1 rest = out;
        check(magnitude(out - integrator) <= SETTLED,
              $sformatf("the first track left OUT at %0.4f V against INT at %0.4f V", out, integrator));
        check(hit_rises == 0 && !keep, "the first track raised KEEP or HIT");
        // The neighbour tracks its own reset level at the same time.
        check(neighbour_sample_rises == 1 && !neighbour_sample, "the neighbour did not track once");
        neighbour_sample_rises = 0;
        #(10 * PERIOD);

        // REFERENCE EVENT
        start_case("reference event");
        pmt_hit(REFERENCE_CHARGE, onset);
        wait_until(onset + 1000.0);
        pulse_strobe();
        wait_hit(HIT_TIMEOUT, seen);
        check(seen && !pedestal_at_hit, "the reference event was not held as an event");
        gain = (held_at_hit - rest) / REFERENCE_CHARGE;
        check(gain >= GAIN_LOW && gain <= GAIN_HIGH, $sformatf("gain %0.2f mV/pC, outside %0.0f to %0.0f", gain * 1e-9, GAIN_LOW * 1e-9, GAIN_HIGH * 1e-9));
        check_hold_sequence();
        clear_hit();
        wait (!gate);
        gate_length = gate_fall - gate_rise;
        $display("rest level %0.4f V, gain %0.3f mV/pC, gate %0.1f ns", rest, gain * 1e-9, gate_length);
        wait_rearmed();

        // STROBE WITH NO HIT
        start_case("strobe with no hit");
        held = out;
        pulse_strobe();
        repeat (LATE_TIMEOUT) @(negedge clk);
        check(sample_rises == 0 && hit_rises == 0 && !keep, "a strobe with no gate was taken");
        check(magnitude(out - held) <= SETTLED, "a strobe with no gate moved OUT");

        ordinary_event(2e-12, 100.0, 3.125);

        // GATE END
        gate_end_event(5e-12, 1);
        gate_end_event(5e-12, 0);
        gate_end_event(5e-12, -1);
        ordinary_event(2e-12, 1475.0, 6.25);

        // SECOND HIT BEFORE RE-ARM AND PEDESTAL REQUEST PENDING AT GATE END
        // A 20 pC hit with no strobe keeps the comparator high for about 0.58 us, so a request at 0.5 us
        // meets no comparator edge. Hits after the gate's end, before the re-arm and inside the
        // hold-off, must open no gate, and their strobes must not be taken.
        start_case("second hit before re-arm, request pending at gate end");
        pmt_hit(20e-12, onset);
        wait_until(onset + 500.0);
        request_pedestal();
        wait (!gate);
        #10;
        check(!reset, "the integrator was reset as the gate ended");
        pmt_hit(2e-12, onset);
        #100 pulse_strobe();
        wait (reset);
        wait_until(rearm + 200.0);
        pmt_hit(2e-12, onset);
        #100 pulse_strobe();
        repeat (8) @(negedge clk);
        check(gate_rises == 1 && sample_rises == 0 && hit_rises == 0,
              "a hit before the hold-off ended opened a gate or was strobed");
        check(trigger_rises == 0, "READ_TRIG came before the hold-off ended");
        serve_pedestal();
        check_counts(1, 1, 2);
        wait_rearmed();
        ordinary_event(4e-12, 1000.0, 9.375);

        // PEDESTAL REQUEST DURING A STROBED EVENT
        // The event is flagged as an event, and the pedestal follows it after CLEAR.
        start_case("pedestal request during a strobed event");
        pmt_hit(6e-12, onset);
        wait_until(onset + 300.0);
        request_pedestal();
        wait_until(onset + 900.0 + 12.5);
        pulse_strobe();
        wait_hit(HIT_TIMEOUT, seen);
        check(seen && !pedestal_at_hit, "the event was not held as an event");
        if (seen) begin
            check_held(6e-12);
            check_hold_sequence();
            clear_hit();
        end
        serve_pedestal();
        check_counts(2, 1, 2);
        wait_rearmed();
        ordinary_event(2e-12, 1000.0, 15.625);

        // CLEAR DURING SAMPLING
        // A CLEAR that ends before HIT rises acknowledges nothing, so the event is still held and flagged.
        start_case("CLEAR during sampling");
        pmt_hit(8e-12, onset);
        wait_until(onset + 1000.0 + 18.75);
        pulse_strobe();
        for (int i = 0; i < HIT_TIMEOUT && !sample; i++) @(negedge clk);
        check(sample, "the strobe was not taken");
        repeat (2) @(negedge clk);
        clear = 1'b1;
        #(3 * PERIOD) clear = 1'b0;
        check(sample, "SAMPLE fell during CLEAR");
        wait_hit(HIT_TIMEOUT, seen);
        check(seen, "no HIT");
        if (seen) begin
            check(!pedestal_at_hit, "the event was flagged as a pedestal");
            check_held(8e-12);
            check_hold_sequence();
            repeat (10) @(negedge clk);
            check(hit, "HIT fell without CLEAR");
            clear_hit();
        end
        check_counts(1, 0, 1);
        wait_rearmed();
        ordinary_event(1e-12, 1000.0, 21.875);

        // CLEAR HELD ACROSS A STROBE
        // CLEAR rises while no result waits and stays high through the event, so HIT must stand until
        // CLEAR's next rising edge, and CLEAR's fall must not drop it.
        start_case("CLEAR held across a strobe");
        clear = 1'b1;
        repeat (4) @(negedge clk);
        pmt_hit(7e-12, onset);
        wait_until(onset + 1000.0 + 6.25);
        pulse_strobe();
        wait_hit(HIT_TIMEOUT, seen);
        check(seen, "no HIT");
        if (seen) begin
            bit dropped;
            check(!pedestal_at_hit, "the event was flagged as a pedestal");
            check_held(7e-12);
            check_hold_sequence();
            dropped = 1'b0;
            for (int i = 0; i < 40; i++) begin
                @(negedge clk);
                if (!hit) dropped = 1'b1;
            end
            check(!dropped, "HIT fell while CLEAR stayed high");
            clear = 1'b0;
            repeat (8) @(negedge clk);
            check(hit, "HIT fell with CLEAR");
            clear_hit();
        end
        clear = 1'b0;
        check_counts(1, 0, 1);
        wait_rearmed();
        ordinary_event(5e-12, 1000.0, 0.0);

        // PEDESTAL REQUEST WHILE HIT IS SET
        start_case("pedestal request while HIT is set");
        pmt_hit(3e-12, onset);
        wait_until(onset + 1000.0);
        pulse_strobe();
        wait_hit(HIT_TIMEOUT, seen);
        check(seen && !pedestal_at_hit, "the event was not held as an event");
        if (seen) begin
            check_held(3e-12);
            request_pedestal();
            repeat (40) @(negedge clk);
            check(hit && !pedestal && trigger_rises == 0, "the request was served before CLEAR");
            check(magnitude(out - held_at_hit) <= SETTLED, "the request moved OUT before CLEAR");
            clear_hit();
        end
        serve_pedestal();
        check_counts(2, 1, 2);
        wait_rearmed();
        ordinary_event(3e-12, 1000.0, 12.5);

        // PILE-UP AND THE END OF THE HOLD-OFF
        hit_after_unstrobed_gate(2e-12, 50.0, 0, NO_GATE);
        hit_after_unstrobed_gate(2e-12, 300.0, 0, NO_GATE);
        hit_after_unstrobed_gate(2e-12, 600.0, 0, GATE);
        hit_after_unstrobed_gate(2e-12, -10.0, 1, EITHER);
        hit_after_unstrobed_gate(0.2e-12, -10.0, 1, EITHER);
        hit_after_unstrobed_gate(2e-12, -2.0, 1, EITHER);
        hit_after_unstrobed_gate(0.2e-12, -2.0, 1, EITHER);
        hit_after_unstrobed_gate(2e-12, 0.0, 1, EITHER);
        hit_after_unstrobed_gate(0.2e-12, 0.0, 1, EITHER);
        hit_after_unstrobed_gate(2e-12, 5.0, 1, GATE);
        hit_after_unstrobed_gate(0.2e-12, 5.0, 1, GATE);
        hit_after_unstrobed_gate(2e-12, 100.0, 1, GATE);
        ordinary_event(4e-12, 1000.0, 18.75);

        // TILE AND GATE LIMIT
        shared_clear();
        pedestal_behind_neighbour();
        long_gate(2e-12, 2300.0, 0);
        long_gate(2e-12, 3000.0, 1);
        ordinary_event(3e-12, 1000.0, 3.125);
        check_quiet();

        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        #(160_000);
        $display("FAIL at %0.1f ns, %s: the bench did not finish", $realtime, case_name);
        $display("failures = %0d", failures + 1);
        $finish;
    end

endmodule
