// Reset test of the sequencer alone, from power-up with every register unknown.
`timescale 1ns / 1ps
module sequencer_reset_tb;

    localparam real PERIOD = 25.0;
    localparam int  COPIES = 4;
    localparam int  POWER_UP_CYCLES = 4;  // clocked with RST_N unknown
    localparam int  RESET_LIMIT = 1;      // cycles from asserting RST_N to every output at its reset value
    localparam int  RESET_CYCLES = 12;
    localparam int  KNOWN_BEFORE = 4;     // inputs are driven to 0 or 1 this many cycles before the release
    localparam int  RELEASED_CYCLES = 100;

    // Each copy holds STROBE, READ_REQ, CLEAR, GATE_N and the tile's busy input at one level while RST_N is
    // asserted, and at 0 or 1 through the release. With GATE_N at 0 the gate reads as open.
    localparam logic [COPIES-1:0] HELD     = 4'bxx10;
    localparam logic [COPIES-1:0] RELEASED = 4'b1010;

    logic clk = 1'b0, rst_n = 1'bx;
    logic [COPIES-1:0] level = HELD;
    logic [COPIES-1:0] keep, sample, arm, read_trig, hit, pedestal, gate_fault, busy;

    always #(PERIOD / 2) clk = ~clk;

    for (genvar i = 0; i < COPIES; i++) begin : copy
        sequencer dut (
            .clk, .rst_n, .gate_n(level[i]), .strobe(level[i]), .read_req(level[i]), .clear(level[i]),
            .tile_busy(level[i]), .keep(keep[i]), .sample(sample[i]), .arm(arm[i]), .read_trig(read_trig[i]),
            .hit(hit[i]), .pedestal(pedestal[i]), .gate_fault(gate_fault[i]), .busy(busy[i])
        );
    end

    // CHECKS
    function automatic logic [7:0] outputs_of(int i);
        return {busy[i], gate_fault[i], pedestal[i], hit[i], read_trig[i], arm[i], sample[i], keep[i]};
    endfunction

    // An output that is not at its reset value while RST_N is asserted is counted with the unknown ones.
    int unknown_outputs = 0;
    string names [8] = '{"KEEP", "SAMPLE", "ARM", "READ_TRIG", "HIT", "PEDESTAL", "GATE_FAULT", "BUSY"};

    task automatic check_outputs(bit in_reset);
        string phase;
        phase = "after release";
        if (in_reset) phase = "in reset";
        for (int i = 0; i < COPIES; i++) begin
            logic [7:0] values;
            values = outputs_of(i);
            for (int j = 0; j < 8; j++)
                if ($isunknown(values[j]) || (in_reset && values[j] !== 1'b0)) begin
                    unknown_outputs++;
                    $display("FAIL at %0.1f ns: %s of the copy with inputs held at %b is %b %s", $realtime,
                             names[j], HELD[i], values[j], phase);
                end
        end
    endtask

    initial begin
        // POWER-UP
        // Before the first clock edge every output must be unknown, or the test starts from no unknown
        // registers and proves nothing, so a known one counts as a failure.
        #1;
        for (int i = 0; i < COPIES; i++)
            if (outputs_of(i) !== 8'bx) begin
                unknown_outputs++;
                $display("FAIL at %0.1f ns: the copy with inputs held at %b did not come up unknown", $realtime,
                         HELD[i]);
            end
        repeat (POWER_UP_CYCLES) @(posedge clk);

        // ASSERT
        #7 rst_n = 1'b0;
        repeat (RESET_LIMIT) @(posedge clk);
        for (int cycle = RESET_LIMIT; cycle < RESET_CYCLES; cycle++) begin
            if (cycle == RESET_CYCLES - KNOWN_BEFORE) level = RELEASED;
            @(negedge clk) check_outputs(1'b1);
            @(posedge clk);
        end

        // RELEASE
        #7 rst_n = 1'b1;
        repeat (RELEASED_CYCLES) @(negedge clk) check_outputs(1'b0);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
