// Bit order of the tile sequencer's d_cosim vectors, and the tile's shared busy line through them.
`timescale 1ns / 1ps
module tile_sequencer_bits_tb;

    localparam real PERIOD = 25.0;
    localparam int  KEEP = 0, SAMPLE = 1, ARM = 2, READ_TRIG = 3, HIT = 4, PEDESTAL = 5, GATE_FAULT = 6;

    logic clk = 1'b0, rst_n = 1'b0, strobe = 1'b0, read_req = 1'b0, clear = 1'b0;
    logic [2:0] gate = '0;
    logic [20:0] outputs;

    tile_sequencer_cosim dut (.inputs({~gate, clear, read_req, strobe, rst_n, clk}), .outputs);

    always #(PERIOD / 2) clk = ~clk;

    int failures = 0;
    logic [2:0] triggered = '0;

    always @(negedge clk) triggered |= flags(READ_TRIG);

    task automatic check(bit condition, string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0.1f ns: %s", $realtime, what);
        end
    endtask

    // The output of one kind on each channel, A at bit 0.
    function automatic logic [2:0] flags(int kind);
        return {outputs[14 + kind], outputs[7 + kind], outputs[kind]};
    endfunction

    task automatic pulse_strobe();
        strobe = 1'b1;
        #50 strobe = 1'b0;
    endtask

    task automatic pulse_clear();
        clear = 1'b1;
        #(3 * PERIOD) clear = 1'b0;
        #(4 * PERIOD);
    endtask

    initial begin
        #50 rst_n = 1'b1;
        #(60 * PERIOD);
        check(outputs === '0, $sformatf("outputs %b after the first track", outputs));

        // ONE CHANNEL AT A TIME
        for (int channel = 0; channel < 3; channel++) begin
            gate[channel] = 1'b1;
            #(40 * PERIOD) pulse_strobe();
            #(5 * PERIOD);
            check(flags(SAMPLE) == 3'b1 << channel && flags(KEEP) == 3'b1 << channel,
                  $sformatf("SAMPLE %b and KEEP %b for a strobe on channel %0d", flags(SAMPLE), flags(KEEP), channel));
            check(flags(ARM) == 3'b1 << channel, $sformatf("ARM %b with channel %0d's gate", flags(ARM), channel));
            #(60 * PERIOD);
            check(flags(HIT) == 3'b1 << channel && flags(PEDESTAL) == '0,
                  $sformatf("HIT %b and PEDESTAL %b for channel %0d", flags(HIT), flags(PEDESTAL), channel));
            gate[channel] = 1'b0;
            pulse_clear();
            check(flags(HIT) == '0, "CLEAR did not drop HIT");
        end

        // SHARED BUSY
        // A holds a result, so B's gate and strobe are refused, and CLEAR drops A's HIT alone.
        gate[0] = 1'b1;
        #(40 * PERIOD) pulse_strobe();
        #(60 * PERIOD) gate[0] = 1'b0;
        gate[1] = 1'b1;
        #(40 * PERIOD) pulse_strobe();
        #(60 * PERIOD);
        check(flags(HIT) == 3'b001 && flags(SAMPLE) == '0, $sformatf("HIT %b with A busy at B's strobe", flags(HIT)));
        gate[1] = 1'b0;
        pulse_clear();
        check(outputs === '0, $sformatf("outputs %b after CLEAR", outputs));

        // GATE LIMIT
        gate[2] = 1'b1;
        #(110 * PERIOD) pulse_strobe();
        #(5 * PERIOD);
        check(flags(GATE_FAULT) == 3'b100 && flags(SAMPLE) == '0,
              $sformatf("GATE_FAULT %b and SAMPLE %b on C's expired gate", flags(GATE_FAULT), flags(SAMPLE)));
        gate[2] = 1'b0;
        #(5 * PERIOD) pulse_clear();
        check(flags(GATE_FAULT) == '0, "CLEAR did not drop GATE_FAULT");

        // READ_TRIG
        // Every channel has re-armed, so each serves the request at once. No gate follows, so each drops it.
        #(50 * PERIOD) read_req = 1'b1;
        #(10 * PERIOD);
        check(triggered == 3'b111, $sformatf("READ_TRIG rose on %b for a pedestal request", triggered));

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
