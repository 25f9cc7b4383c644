// Gate synchronisation, strobe coincidence, hold sequence and pedestal request of one channel.
`timescale 1ns / 1ps
module sequencer #(
    parameter int PEDESTAL_DELAY = 40,  // internal strobe after READ_TRIG, cycles; set to the strobe latency
    parameter int SAMPLE_CYCLES  = 8,   // least time SAMPLE stays high after the coincidence
    parameter int GATE_SETTLE    = 32,  // SAMPLE stays high until the gate has been open this long
    parameter int KEEP_TAIL      = 2,   // KEEP outlasts SAMPLE by this much, so reset never races the hold
    parameter int HIT_DELAY      = 4,   // OUT settles into its load before HIT
    parameter int READ_WAIT      = 40,  // gate low this long before READ_TRIG, beyond ARM and the hold-off
    parameter int TRIG_CYCLES    = 2,
    parameter int TRIG_TIMEOUT   = 4,
    parameter int TRACK_CYCLES   = 40,  // first track after reset, from an empty hold capacitor
    parameter int GATE_LIMIT     = 100  // longest legal gate, 2.5 us; a strobe on an older gate is a fault
) (
    input  logic clk,
    input  logic rst_n,
    input  logic gate_n,    // inverted GATE from the 3.3 V domain, asynchronous
    input  logic strobe,    // experiment trigger, asynchronous, at least 30 ns wide
    input  logic read_req,  // pedestal request, asynchronous level
    input  logic clear,     // readout done, asynchronous, acts on its rising edge
    input  logic tile_busy, // some channel of the tile is busy, this one included; synchronous
    output logic keep,
    output logic sample,
    output logic arm,
    output logic read_trig,
    output logic hit,
    output logic pedestal,
    output logic gate_fault,
    output logic busy       // from a taken strobe or READ_TRIG until CLEAR or the dropped request
);

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;
    logic reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= '0;
        else reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // INPUT SYNCHRONISERS
    logic [1:0] gate_pipe, strobe_pipe, request_pipe, clear_pipe;
    logic gate, gate_last, strobe_last, clear_last;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            gate_pipe    <= '0;
            strobe_pipe  <= '0;
            request_pipe <= '0;
            clear_pipe   <= '0;
            gate_last    <= 1'b0;
            strobe_last  <= 1'b0;
            clear_last   <= 1'b0;
        end else begin
            gate_pipe    <= {gate_pipe[0], ~gate_n};
            strobe_pipe  <= {strobe_pipe[0], strobe};
            request_pipe <= {request_pipe[0], read_req};
            clear_pipe   <= {clear_pipe[0], clear};
            gate_last    <= gate;
            strobe_last  <= strobe_pipe[1];
            clear_last   <= clear_pipe[1];
        end

    assign gate = gate_pipe[1];

    logic strobe_edge, clear_edge;
    assign strobe_edge = strobe_pipe[1] & ~strobe_last;
    assign clear_edge  = clear_pipe[1] & ~clear_last;

    // GATE AGE
    // Cycles for which the synchronised gate has been high, and low, saturating. The hold waits for the
    // network to drain, and the pedestal request waits for ARM and the monostable's hold-off to end.
    logic [5:0] open_age, closed_age;
    logic gate_settled, channel_rearmed;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            open_age   <= '0;
            closed_age <= 6'(READ_WAIT);
        end else begin
            if (!gate) open_age <= '0;
            else if (open_age != 6'(GATE_SETTLE)) open_age <= open_age + 1'b1;
            if (gate) closed_age <= '0;
            else if (closed_age != 6'(READ_WAIT)) closed_age <= closed_age + 1'b1;
        end

    // A gate that has already closed drained its network long ago.
    assign gate_settled    = !gate || open_age >= 6'(GATE_SETTLE - 1);
    assign channel_rearmed = !gate && closed_age == 6'(READ_WAIT);

    // GATE LIMIT
    // A gate that stays open past the longest legal gate has lost its discharge current (RMONO open), and
    // its integrator ramps on the offset, so a strobe that finds it is refused and flagged instead.
    localparam int LIMIT_BITS = $clog2(GATE_LIMIT + 1);
    logic [LIMIT_BITS-1:0] gate_age;
    logic gate_expired;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) gate_age <= '0;
        else if (!gate) gate_age <= '0;
        else if (gate_age != LIMIT_BITS'(GATE_LIMIT)) gate_age <= gate_age + 1'b1;

    assign gate_expired = gate_age == LIMIT_BITS'(GATE_LIMIT);

    // ARM
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) arm <= 1'b0;
        else arm <= gate | gate_last;

    // HOLD SEQUENCE AND PEDESTAL REQUEST
    typedef enum logic [2:0] {START, IDLE, TRIGGER, PEDESTAL_WAIT, SAMPLING, KEEPING, SETTLING, DONE} state_t;
    state_t state;
    logic [7:0] count;
    logic request_last, request_pending;
    logic [1:0] internal_pipe;  // the internal strobe takes the same two cycles as STROBE's synchroniser
    logic internal_strobe, take_external, take_internal;

    assign internal_strobe = internal_pipe[1];
    assign take_external   = state == IDLE && strobe_edge && gate && !gate_expired && !tile_busy;
    assign take_internal   = state == PEDESTAL_WAIT && internal_strobe && gate;

    // The tile shares CLEAR, so a channel takes a strobe only while no channel holds a result or builds
    // one. Otherwise the CLEAR that answers one strobe would drop the HIT of a later one.
    assign busy = state != START && state != IDLE;

    // GATE FAULT
    // Any strobe that finds an expired gate raises the flag, whatever the state, and it stands until CLEAR's
    // rising edge, as HIT does. A fault in the cycle of that edge is kept.
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) gate_fault <= 1'b0;
        else if (strobe_edge && gate && gate_expired) gate_fault <= 1'b1;
        else if (clear_edge) gate_fault <= 1'b0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            state           <= START;
            count           <= '0;
            keep            <= 1'b0;
            sample          <= 1'b0;
            read_trig       <= 1'b0;
            hit             <= 1'b0;
            pedestal        <= 1'b0;
            request_last    <= 1'b0;
            request_pending <= 1'b0;
            internal_pipe   <= '0;
        end else begin
            request_last  <= request_pipe[1];
            internal_pipe <= {internal_pipe[0], 1'b0};
            if (request_pipe[1] && !request_last) request_pending <= 1'b1;

            if (take_external || take_internal) begin
                state    <= SAMPLING;
                count    <= '0;
                keep     <= 1'b1;
                sample   <= 1'b1;
                pedestal <= take_internal;
            end else case (state)
                // The hold capacitor comes up empty, so the channel's reset level is tracked once, and the
                // first event starts from a held level as every later one does.
                START: begin
                    sample <= count != 8'(TRACK_CYCLES);
                    count  <= count + 1'b1;
                    if (count == 8'(TRACK_CYCLES)) state <= IDLE;
                end

                // A pedestal waits for the whole tile, as a strobe does, so that the CLEAR that answers a
                // neighbour's event never drops the pedestal's HIT.
                IDLE:
                    if (request_pending && channel_rearmed && !tile_busy) begin
                        state           <= TRIGGER;
                        count           <= '0;
                        read_trig       <= 1'b1;
                        request_pending <= 1'b0;
                    end

                // External strobes are ignored from READ_TRIG until the pedestal is held or dropped.
                TRIGGER: begin
                    count <= count + 1'b1;
                    if (count == 8'(TRIG_CYCLES - 1)) read_trig <= 1'b0;
                    if (gate) state <= PEDESTAL_WAIT;
                    else if (count == 8'(TRIG_TIMEOUT - 1)) begin
                        read_trig <= 1'b0;
                        state     <= IDLE;
                    end
                end

                PEDESTAL_WAIT: begin
                    count <= count + 1'b1;
                    if (count == 8'(TRIG_CYCLES - 1)) read_trig <= 1'b0;
                    if (count == 8'(PEDESTAL_DELAY - 1)) internal_pipe[0] <= 1'b1;
                    if (!gate) state <= IDLE;
                end

                SAMPLING: begin
                    if (count != '1) count <= count + 1'b1;
                    if (count >= 8'(SAMPLE_CYCLES - 1) && gate_settled) begin
                        sample <= 1'b0;
                        state  <= KEEPING;
                        count  <= '0;
                    end
                end

                KEEPING: begin
                    count <= count + 1'b1;
                    if (count == 8'(KEEP_TAIL - 1)) begin
                        keep  <= 1'b0;
                        state <= SETTLING;
                        count <= '0;
                    end
                end

                SETTLING: begin
                    count <= count + 1'b1;
                    if (count == 8'(HIT_DELAY - 1)) begin
                        hit   <= 1'b1;
                        state <= DONE;
                    end
                end

                // A CLEAR edge in any other state acknowledges nothing and is not kept for a later result.
                DONE:
                    if (clear_edge) begin
                        hit      <= 1'b0;
                        pedestal <= 1'b0;
                        state    <= IDLE;
                    end

                default: state <= IDLE;
            endcase
        end

endmodule
