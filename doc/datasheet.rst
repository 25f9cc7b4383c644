Apugate datasheet
=================

Apugate is one self-gated charge-integrating readout channel for a photomultiplier anode, in IHP SG13G2.
It converts anode pulses of 0.2 to 20 pC into a held voltage from 1.2 to 2.2 V, at 50 mV per pC, and
flags the result for the readout ADC. It needs no external gate and no analog delay. The analog channel
uses sg13_hv devices on VDD (3.0 to 3.6 V), and its sequencer is sg13g2_stdcell logic on VDDD (1.2 V).

The comparator's differentiated edge opens the integration gate directly, and the monostable's timing
only ends it. Before the gate opens the integrator is a unity-gain follower, so its summing node never
steps and the charge lost before the gate opens stays small and nearly proportional to the pulse. The
comparator and the monostable, the core that sets the gate, and the gate reference that holds RMONO are
drawn in Magic and simulated as extracted in every channel bench. The other blocks are schematics, simulated in ngspice with junction
areas and estimated wire loads.

Block diagram
-------------

::

   board                 | chip
   PMT --+-- 100n -------+-- IN --+-- R1 20k ---------------------------------- VCM (1.2 V)
         |               |        +-- R2 20k -- SUM --[integrator, Cf 10p]-- INT --[hold 3p, buffer]-- OUT
        10p   1M         |        |                       ^ RESET_N                  ^ SAMPLE
                         |        +-- comparator (-), VTH (+) --> CMP --> monostable --> GATE, RESET_N
                         |                 ^ READ_TRIG                     ^ IDIS, ARM, KEEP
                         |        gate reference: RMONO held at VDD/3, its current sent as IDIS
                         |        level shifters 3.3 V <-> 1.2 V
                         |        sequencer (1.2 V): CLK RST_N STROBE READ_REQ CLEAR -> HIT PEDESTAL GATE_FAULT
                         |        bias: PMOS beta multiplier with start-up, one output per block

Operation
---------

The anode is AC-coupled to IN through 100 nF on the board, and the cable and board capacitance at the
anode (C_net, 10 pF) takes the pulse's charge first. On chip, R1 (20 kOhm) returns IN to VCM and R2
(20 kOhm) drains the charge into the integrator's summing node, so the network empties in
C_net (R1 || R2) = 100 ns and 49.5% of the charge reaches the 10 pF feedback capacitor (half, less the
share of the board's 1 MOhm return).

Event
~~~~~

- **Armed.** The integrator is held in reset as a unity-gain follower, so the summing node sits at VCM
  and does not step when the gate opens. RESET_N is high while GATE, ARM or KEEP is high, and the
  integrator is in reset while it is low.
- **Gate.** The comparator fires when IN falls below VTH (VCM - 7 mV from the board). Its rising edge,
  differentiated, sets the monostable's latch directly and opens the reset switch. The monostable's own
  timing comparator ends the gate after about 2.0 us with RMONO = 100 kOhm. The gate reference holds
  RMONO at VDD/3 and sends a quarter of its current to the monostable as IDIS, which discharges the
  timing capacitor against the monostable's own VDD/3 divider, so the supply cancels.
- **Strobe.** A strobe from the experiment, 0.1 to 1.5 us after the hit, is synchronised by two
  flip-flops. If the synchronised gate is high, has been open for less than 100 cycles, and no result
  waits on any channel that shares CLEAR (the busy input, tied to the sequencer's own busy in a single
  channel), the sequencer raises KEEP and SAMPLE. SAMPLE lasts at least 8 cycles and until the gate has been open for 32 cycles, KEEP falls two
  cycles later, and HIT rises four cycles after that, once OUT has settled into its 15 pF load.
- **Readout.** OUT holds the result until a rising edge of CLEAR, which drops HIT and PEDESTAL. Strobes
  are ignored while a result waits, and the integrator still re-arms after every gate. CLEAR passes two
  flip-flops as STROBE does and acts on its rising edge, so a CLEAR held high from before the strobe
  leaves HIT standing until CLEAR rises again. A rising edge while no result waits does nothing and is
  not kept for a later result. CLEAR's high and low levels must each last longer than one clock period.
- **Re-arm.** ARM is the synchronised gate held one more cycle, so reset waits for the sequencer. The
  monostable ignores comparator edges while RESET_N is high and for a hold-off after it falls, 514 ns at
  tt, 561 ns at slow_cold and 467 ns at fast_hot (gate_length, extracted core), so a following hit is
  either taken whole or not at all. The hold-off runs C3 down from VDD to an inverter's trip with half
  of IDIS, so like the gate it scales with RMONO and the cap_cmim corner and hardly with the supply.

Pile-up and the hold-off's end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A hit that comes soon after a gate is either not taken or held as a lone hit is. The pileup bench puts
2 pC 50, 300 and 600 ns after the re-arm that ends an unstrobed 20 pC gate. The 50 and 300 ns hits fall
inside the hold-off at every corner and are not taken. The 600 ns hit comes after the hold-off at every
corner and must be taken (row pileup_600ns_taken).

The hold-off benches (holdoff_2pc and holdoff_0p2pc) test its end itself. Each measures the hold-off in
its own run, from the fall of RESET_N to the rise of the monostable's enable, and places a hit 10 ns and
2 ns before that end, at it, and 5 ns and 100 ns after it. A 2 pC hit 10 ns before the end is not taken,
since it crosses the threshold about 3 ns after its onset. A 0.2 pC hit needs about 8 ns to reach the
threshold, so every one of its cases is taken.

What the circuit did is what counts. A case is taken only where its gate opened on GATE_N and the
integrator held at least half of the lone hit's step when SAMPLE fell, and OUT is read after every case,
taken or not, against the lone hit. A case that is not taken therefore reads the last held value, within
a few microvolts of the lone hit, and a case held in part reads the charge that it lost. The hits 5 and
100 ns after the end, and pileup's 600 ns hit, must be taken, and have rows of their
own. The benches place the sequencer's edges themselves, so whether the sequencer takes a strobe after
such a gate is judged on the RTL. tests/sequencer_tb.sv places hits 50, 300 and 600 ns after the re-arm
and around the end of the hold-off on the model, and checks that HIT rises exactly when the synchronised
gate was open at the strobe, with the new event's value held. The model's hold-off is 500 ns and ends at
the threshold crossing, so near its end the model opens fewer gates than the circuit, and each case is
judged against the model's own gate.

The figures below are from the clean-clone CI run (extracted core).

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow_cold
     - fast_hot
   * - hold-off (ns)
     - 515
     - 562
     - 467
   * - 2 pC, -10 / -2 / 0 / +5 / +100 ns (mV)
     - 0.000 (not taken) / -0.07 / -0.08 / -0.09 / -0.08
     - 0.001 (not taken) / -0.06 / -0.07 / -0.08 / -0.07
     - 0.001 (not taken) / -0.08 / -0.09 / -0.10 / -0.09
   * - 0.2 pC, -10 / -2 / 0 / +5 / +100 ns (mV)
     - -0.06 / -0.06 / -0.07 / -0.08 / -0.08
     - -0.05 / -0.06 / -0.07 / -0.08 / -0.07
     - -0.06 / -0.07 / -0.08 / -0.09 / -0.08
   * - pileup, 2 pC 50 / 300 / 600 ns after the re-arm (mV)
     - 0.000 / 0.000 (not taken) / -0.06
     - 0.002 / 0.002 (not taken) / -0.06
     - 0.000 / 0.000 (not taken) / -0.07

Pedestal
~~~~~~~~

READ_REQ asks for a pedestal. Once no result waits on any channel that shares CLEAR and the gate has
been low for 40 cycles, the sequencer pulses READ_TRIG, which forces the comparator and opens a gate with no charge, and strobes
itself PEDESTAL_DELAY cycles later (a parameter of rtl/sequencer.sv, 40 by default). The result is
flagged by HIT with PEDESTAL high. If no gate opens within 4 cycles the request is dropped. External
strobes are ignored from READ_TRIG until the pedestal is held or dropped. A real hit that lands inside
a pedestal's gate is held as the pedestal.

A request made during a gate is served once the gate has closed. READ_TRIG then rises 39 cycles
(975 ns) after ARM falls, and must find the monostable's hold-off over. The hold-off is longest with the
supply high, cold and wcs passives, a crossing that no sign-off corner holds, so signoff/pedestal.toml
runs the trigger there at ff over 12 fixed-seed mismatch samples (bench pedestal_trigger, bias, gate
reference, extracted comparator and monostable, and the level shifters). Every sample opens its gate,
and READ_TRIG comes at least 400 ns after the hold-off has ended (rows pedestal_trigger_gate and
pedestal_trigger_margin). Runs of the same bench while designing, over 120 samples at ff and at tt and
12 at ss with the same supply, temperature and passives, opened every gate with at least 392 ns to
spare.

While the gate is open with no charge, the integrator's offset drives a current through the divider into
Cf, so INT ramps and the held value depends on the strobe latency. The rule for the readout is therefore
that a pedestal is valid for events strobed at PEDESTAL_DELAY, which must be set to the experiment's
strobe latency. Each microsecond of other latency adds that channel's ramp, whose sigma over 40
fixed-seed mismatch samples at tt is given by the row integrator_ramp_mismatch below, up to about 2.3 mV
sigma over the whole range of 0.1 to 1.5 us. On the nominal circuit, events strobed at 0.1 and 1.5 us
are held within 2 mV of each other at every corner (row strobe_latency).

Gate fault
~~~~~~~~~~

A strobe that finds the synchronised gate open for 100 cycles or more (2.5 us, longer than any legal
gate) is refused, and GATE_FAULT rises. It stands until a rising edge of CLEAR or reset, as HIT does, and
a fault in the cycle of that edge is kept. The case it guards is an open RMONO. The gate reference then
sends no current, and each monostable discharges its timing capacitor only with a floor current of about
1.2% of IDIS from its own bias, so the gate ends after 156 us at tt, 200 us at slow_cold and 115 us at
fast_hot instead of staying open (bench gate_fault, row gate_rmono_open). The hold-off after such a
gate runs on the same floor current, about 41 us at tt (a run of gate_length with RMONO open, made while
designing). Meanwhile the integrator
ramps, and every strobe would otherwise be taken as a hit. With RMONO shorted to VSS the reference's
output is limited by its diode to about eight times the nominal current, and every gate lasts 251 ns at
tt, 290 ns at slow_cold and 227 ns at fast_hot. A strobe 0.1 to 0.25 us after a hit can still find such
a gate open and is held with HIT, and any later strobe finds the gate closed, so the channel goes silent.
No row judges the shorted case.

Power-up
~~~~~~~~

- level_up holds its outputs low while VDDD is below about 0.7 V, and GATE reaches the sequencer
  inverted, so a missing VDD reads as no gate. After reset the sequencer tracks the reset level once for
  40 cycles, so the hold capacitor starts from a valid level.
- The powerup bench ramps VDD from zero in 10 us and VDDD 20 us later, with no initial condition
  anywhere, and releases RST_N after them. The first strobed 2 pC event is held as the next one is, with
  HIT set, at every corner (rows powerup_held and powerup_hit).
- With the 1 MOhm board return the 100 nF coupling capacitor charges for tens of milliseconds after the
  board's references come up, and IN sits past the threshold meanwhile, so the channel is blind then.
  We estimate 53 ms (100 nF on 1 MOhm, until IN is within 7 mV of VCM). No run covers that time,
  because the powerup bench starts with the references already up.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Domain
     - Function
   * - IN
     - in
     - analog
     - input network node, through the pad
   * - VTH
     - in
     - analog
     - threshold, VCM - 7 mV from the board
   * - VCM
     - in
     - analog
     - 1.2 V input bias from the board reference
   * - RMONO
     - analog
     - analog
     - external resistor to VSS, 100 kOhm for a 2.0 us gate, with at most 5 pF on the pin, held at VDD/3
       by the gate reference
   * - OUT
     - out
     - analog
     - held voltage, 1.2 to 2.2 V, into 15 pF
   * - CLK
     - in
     - 1.2 V logic
     - readout clock, 40 MHz
   * - RST_N
     - in
     - 1.2 V logic
     - reset, asserted asynchronously and released synchronously
   * - STROBE
     - in
     - 1.2 V logic
     - experiment trigger, acted on at its rising edge, at least 30 ns wide
   * - READ_REQ
     - in
     - 1.2 V logic
     - pedestal request, acted on at its rising edge
   * - CLEAR
     - in
     - 1.2 V logic
     - readout done, acted on at its rising edge
   * - HIT
     - out
     - 1.2 V logic
     - the held value is valid
   * - PEDESTAL
     - out
     - 1.2 V logic
     - valid with HIT, the held value is a pedestal
   * - GATE_FAULT
     - out
     - 1.2 V logic
     - a strobe found the gate open for 100 cycles or more; falls on CLEAR's rising edge
   * - VDD, VDDD, VSS
     - supply
     -
     - 3.3 V analog, 1.2 V logic, ground

Blocks
------

Each leaf block is an xschem schematic in xschem/, and spice/channel.spice joins them. The comparator,
the monostable and the gate reference are drawn as well (see Layout). The currents are from VDD at
typical, from the blocks' own runs made while designing them. Those of the bias, the monostable and
the gate reference come from one run of the three with the gate closed (the latter two extracted), and
the bias's figure includes the currents of its outputs.

.. list-table::
   :header-rows: 1

   * - Block
     - Circuit
     - Current
   * - divider
     - R1 and R2, four interleaved 5 kOhm rppd units each (2 um wide), ratio sigma 0.07%
     -
   * - comparator
     - PMOS pair (200/1 um) with rppd loads, a small PMOS second stage, a replica clamp, and a NOR with
       READ_TRIG's level-shifted TRIG
     - 429 uA
   * - monostable
     - differentiator set path into an SR latch, C2 (2.42 pF) discharged by IDIS through an NMOS mirror
       against its own VDD/3 divider, a floor current of about 1.2% of IDIS, the 500 ns hold-off with
       C3 (0.36 pF) discharged by half of IDIS through a PMOS and an NMOS mirror, and RESET_N from GATE,
       ARM and KEEP
     - 27 uA
   * - gate_reference
     - VDD/3 divider, OTA with a 1 pF pole and a follower that hold RMONO at VDD/3, a PMOS diode of four
       units and three one-unit outputs of 2.75 uA each (IDIS), dummies at both ends
     - 32 uA, with its spare outputs on VSS
   * - bias
     - PMOS beta multiplier (5 uA a branch) with start-up, five 10 uA outputs
     - 60 uA
   * - integrator
     - two-stage Miller amplifier, PMOS pair (300/1.5 um), Cf 10 pF cap_cmim, complementary reset switch
     - 700 uA
   * - sample_hold
     - 5 kOhm rppd, complementary T-switch with its middle node driven from OUT, Ch 3 pF, two-stage
       follower with an NMOS pair
     - 487 uA
   * - level_up, level_down
     - cross-coupled shifter with a VDDD-good detector, and an HV inverter on VDDD
     - under 1 uA each

Sequencer
---------

Beside the channel's ports the sequencer has a busy output, high from a taken strobe or READ_TRIG until
CLEAR (or until a pedestal request is dropped), and a tile_busy input, which in a tile is the OR of the
three sequencers' busy outputs and in a single channel is its own busy. A strobe or a pedestal request is
taken only while tile_busy is low, so that the CLEAR that answers one result never drops another. The
pedestal's own strobe is not held off, since the sequencer that triggered the pedestal is the one that
is busy. tile_busy is synchronous, and the flow budgets 10 ns for busy to reach its port and 12 ns for
tile_busy to reach the registers.

rtl/sequencer.sv is synthesised and routed by the kit's stock OpenROAD flow (flow/run.sh, with
flow/config.mk and flow/sequencer.sdc) at 40 MHz, with the slow and the fast Liberty both in the flow
(CORNERS slow fast) and a 5% derate on early and late paths. The sequencer_flow bench times the routed
result with its extracted parasitics one corner at a time and counts the violations of detailed routing
and the antenna check.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells, without fillers
     - 288, of which 54 are sg13g2_dfrbpq_1
   * - Cell area
     - 4944 um2 on a 150.9 x 150.9 um die
   * - Worst slack, slow (1.08 V, 125 C)
     - 0.269 ns
   * - Worst slack, fast (1.32 V, -40 C)
     - 0.113 ns
   * - Routing, DRC and antenna violations
     - 0
   * - Idle power at typical, from the flow's power report
     - 141 uW, nearly all of it the flip-flops' clock pins and the clock tree

Both corners are timed on the flow's one extraction of the routed nets, and no KLayout DRC deck is run
on the routed sequencer.

In the channel benches the RTL runs in Icarus under ngspice's d_cosim. The bridges between it and the
analog nets stand for the routed design's clock tree (259 ps), input buffers and output buffers, with the
delays and edges that flow/edges.py takes from the routed design at the typical corner
(spice/sequencer_edges.spice, generated by ``make edges``). Each output then switches 0.54 to 0.59 ns
after CLK, plus the 300 ps that d_cosim adds to every output, which the same file sets. With less than
that the analog solver's rejected steps reached Icarus after it had moved on, and the co-simulation
printed time reversal errors at the gate's edges. The clock's bridge switches at half of VDDD with no
band between its thresholds, so that it never reads X, which Icarus counts as an edge. The same run
writes spice/sequencer_timing.spice, the edge times with which the driven benches set KEEP, SAMPLE and
ARM, and spice/sequencer_supply.spice, each sequencer's charge per clock edge (1.46 pC) and per output
toggle (45 to 76 fC) with the width of its current pulse, from OpenROAD's power report of the routed
design at typical with the inputs still and then each output's register toggling. The d_cosim bridges
draw no supply current, so the tile benches add these charges as current pulses on VDDD and DVSS.

tests/sequencer_tb.sv drives the channel's model (below) with hits, strobes, CLEAR and READ_REQ, and
checks HIT, PEDESTAL and the held value of every case against a reference event of its own: a strobe
in the last cycles of a gate, with the gate falling one cycle before, in and one cycle after the
strobe's cycle, a second hit before re-arm, a pedestal request pending at gate end and one during a
strobed event, strobes at eight phases of the clock, CLEAR during sampling, CLEAR held high across a
strobe, a strobe with no hit, and an ordinary event after each special case. Twelve cases place a hit
after an unstrobed 20 pC gate, 50, 300 and 600 ns after its re-arm and around the end of the model's
hold-off, and check that HIT rises exactly when the synchronised gate was open at the strobe, with the
new event's value held. A second sequencer beside the first shares CLK, RST_N, STROBE, CLEAR and the
busy line, with a gate that the bench drives. While the first holds an event and waits for CLEAR, a
strobe on the neighbour's open gate must be refused, CLEAR must drop the first HIT alone, and the
neighbour's next event must be taken. A pedestal request that arrives while the neighbour waits for
CLEAR must wait for it and be served after it. A gate stretched to 4 us in the model must take a
strobe 2.3 us into it and refuse one 3 us into it with GATE_FAULT, which must stand until CLEAR.
tests/cases/tile_sequencer_bits_tb.sv checks the order of the tile sequencer's d_cosim vectors, its
shared busy line, GATE_FAULT and READ_TRIG. tests/sequencer_reset_tb.sv holds the sequencer's inputs at 0,
at 1 and at X through reset and counts the outputs that are unknown after it. The planted fault
tests/faults/gate_low_count_cleared_on_edge.patch clears the gate-low count on the gate's edge, so a
pending pedestal is triggered inside the hold-off and dropped, and the bench finds it.

Model
-----

model/apugate_channel.sv is a timed real-number model of the channel in SystemVerilog, and instantiates
rtl/sequencer.sv as it is. It steps its equations every 100 ps:

- The PMT current of each event (3 ns rise, 15 ns fall) leaves the anode node, which has C_net, the
  1 MOhm return and the 100 nF coupling capacitor to IN. IN drains through R1 to VCM and through R2 into
  the summing node.
- The comparator fires when IN falls below 7 mV under its rest level, unless the monostable is in its
  gate or its hold-off. The reset switch opens after the core's delay, read from a table at 1, 3, 10, 30
  and 100 photoelectrons by the charge of the event, linearly in its logarithm.
- Before the gate opens, R2's current flows through the switch (R_on) and is lost, except the charge
  C_f R_on i_2 that the feedback capacitor holds at opening. After it, the summing node follows
  v_sum = v_int + q_f / C_f, and the amplifier is one pole,
  dv_int/dt = -2 pi f_u (v_sum + v_int / A_0). Its finite unity-gain frequency then shows as a
  resistance 1 / (2 pi f_u C_f) in series with R2, and its finite gain as a slow leak of the held
  charge back through the divider.
- The hold tracks INT with its own gain and pedestal while SAMPLE is high, and droops at its own rate
  once held. The gate ends after the gate length, and reset waits for GATE, ARM and KEEP to fall.

The model bench (model/model_bench.py) lists every block in ``cell`` and, at the corner that signoff
gives it, runs the block decks of model/blocks/ through model/characterise.py and a short channel run
(model/channel_run.sp, a 2 pC and a 10 pC event strobed as in channel_gain). It then runs the model in
Icarus with the block figures as its parameters, and prints the model's gain against the transistors'.

.. list-table:: Block figures of the model bench (make records, the same runs as CI's model bench)
   :header-rows: 1

   * - Parameter
     - tt
     - slow_cold
     - fast_hot
   * - R1 = R2 (kOhm)
     - 19.94
     - 21.77
     - 18.15
   * - C_f (pF)
     - 10.00
     - 11.00
     - 9.00
   * - A_0
     - 88100
     - 114200
     - 47950
   * - f_u (MHz)
     - 84.4
     - 69.5
     - 103.4
   * - R_on (Ohm)
     - 655
     - 752
     - 639
   * - hold gain
     - 1.0036
     - 1.0027
     - 1.0042
   * - hold pedestal (mV)
     - -2.02
     - -1.37
     - -2.80
   * - core delay to the switch, 1 / 10 / 100 pe (ns)
     - 3.79 / 3.29 / 2.78
     - 3.50 / 3.53 / 3.03
     - 4.01 / 3.16 / 2.65
   * - gate length (us)
     - 2.02
     - 2.23
     - 1.82

.. list-table:: Charge gain, 2 to 10 pC, from CI's model bench
   :header-rows: 1

   * - Corner
     - Transistors (mV/pC)
     - Model (mV/pC)
     - Difference
   * - tt
     - 49.411
     - 49.431
     - 0.04%
   * - slow_cold
     - 44.863
     - 44.867
     - 0.01%
   * - fast_hot
     - 54.956
     - 54.981
     - 0.05%

The transistors' gain moved by 0.06 to 0.09 mV/pC when the PMT pulse became a PWL that resolves each
event's onset (doc/failures.rst). The model did not move, and the difference fell from 0.12 to 0.16%
to 0.01 to 0.05%.

The gain follows the cap_cmim corner of C_f (10% high at wcs), since the divider's ratio does not move
with the rppd corner. The single-photoelectron LED fit calibrates it. The divider fault (R2 drawn 25%
long) moves the model's gain at tt to 43.7 mV/pC, outside the row model_gain_tt, and the noise bench's
charge gain at INT to 43.5 mV/pC, outside the row ac_gain_tt.

Records
~~~~~~~

``make records`` runs the model bench at the three corners, the inl bench at tt, the hold noise run and
the inl bench at half its step at tt and slow_cold, then runs the model over 100 charges from 0.2 to
20 pC and over 1 to 100 photoelectrons with the block figures of tt, and writes build/records/.
doc/transfer.png and doc/timing.png are copies of its plots. The records below are from one run of
``make records`` on the channel before its regulator moved from the monostable into the gate reference,
and were not made again since. That move leaves the signal path as it was, and the CI figures of the
rows that these records stand beside moved little with it: inl by at most 0.0002% FS, gain by under
0.002 mV/pC, model_gain by at most 0.0005%, and delay and walk by under 0.1 ps. ``make records`` now also runs tile_crosstalk without the decoupling at tt
(tile_crosstalk_bare), whose figures are in Three-channel tile.

.. list-table:: INL of the inl bench in the clean-clone CI run and at half its step in make records (inl_fine), extracted core
   :header-rows: 1

   * - Corner
     - CI, reltol 1e-5, 5 ns cap (% FS)
     - Record, reltol 1e-5, 2.5 ns cap (% FS)
     - Record less CI (% FS)
   * - tt
     - 0.00879
     - 0.00883
     - 0.00004
   * - slow_cold
     - 0.00227
     - 0.00222
     - -0.00005

The CI bench ran at reltol 1e-4 and a 10 ns cap until this record showed it 0.0032% FS (tt) and
0.0027% FS (slow_cold) from the finer run, almost all of it the 20 pC point, which the finer run held
about 80 uV higher. Halving the step alone moved nothing, so the CI bench now runs at reltol 1e-5, and
halves its step, since at 1e-5 and 10 ns its time step collapsed at SAMPLE's fall at slow_cold. While
designing, on the bench before its logic nets lost their pads, a run at tt with a quarter of the old step
and reltol 1e-6 read within 0.0005% FS of the run at half the step and 1e-5. Before the driven benches,
inl at slow_cold read 0.0321% FS. That RTL bench dropped SAMPLE one or two cycles early, through the
clock bridge's X band, and held 20 pC 0.69 mV low (doc/failures.rst).

.. image:: transfer.png

The model's transfer curve at tt has an INL of 0.0139% FS over its 100 charges, largest at 0.2 pC, where
the charge lost before the gate opens is the largest share. The seven transistor points of the inl
bench at tt (extracted core) lie within 0.009% FS of their own line. The model's steps of about 0.001%
FS come from its 100 ps time step at the gate's opening.

.. list-table:: The model's walk at tt (build/records/walk.txt)
   :header-rows: 1

   * - Photoelectrons
     - Onset to threshold (ns)
     - Threshold to switch open (ns)
     - Held OUT (V)
   * - 1
     - 8.3
     - 3.8
     - 1.2078
   * - 3
     - 3.5
     - 3.8
     - 1.2276
   * - 10
     - 1.9
     - 3.3
     - 1.2968
   * - 30
     - 1.1
     - 3.1
     - 1.4945
   * - 100
     - 0.6
     - 2.8
     - 2.1865

The charge needs 8.3 ns to bring IN to the threshold at one photoelectron and 0.6 ns at a hundred. That
time, not the core's, is most of the gate's walk against the event's onset, and the loss that it brings
is what the single-photoelectron fit calibrates.

.. image:: timing.png

The delay from the threshold crossing to GATE, from the model bench's core runs (extracted core) at each
corner's own temperature. The rows delay and walk take the worst of -20, 27 and 85 C at every corner.

Results
-------

Every row below is from ``signoff run`` on signoff/apugate.toml, signoff/core.toml,
signoff/gate_reference.toml and signoff/pedestal.toml on a clean clone, at the corners tt (3.3 V, 27 C),
slow_cold (ss, res, cap and hbt wcs, 3.0 V, -20 C) and fast_hot (ff, res, cap and hbt bcs, 3.6 V, 85 C),
and for the pedestal trigger at ff with 3.6 V, -20 C and wcs passives. Delay and walk are the
worst of -20, 27 and 85 C at each corner, and droop is taken at 85 C. Rows with samples are over 40
fixed-seed mismatch samples, 20 for the tile's gate match and the reference's spread, and 12 for the
pedestal trigger. The walk row is the spread of the delay from the threshold crossing to gate open.
Against the pulse's onset the gate opens about 8 ns later at 1 pe than at 100 pe, since the pulse
reaches the threshold 8.3 ns after its onset at 1 pe and 0.6 ns at 100 pe (model, tt). Each row's worst is the value nearest its limit, and the last column says what the bench simulates: the
extracted comparator, monostable and gate reference with the other blocks as schematics, schematics
alone, the model,
the RTL or the routed sequencer.

.. BEGIN RESULTS, generated by python3 doc/results.py from the sign-off run's spec/values.csv

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
     - Netlist
   * - inl
     - at most 1 % FS
     - 0.01178
     - fast_hot
     - extracted core
   * - delay
     - at most 10 ns
     - 4.845
     - slow_cold temp=85
     - extracted core
   * - walk (after the threshold crossing)
     - at most 6 ns
     - 2.121
     - slow_cold temp=85
     - extracted core
   * - offset
     - at most 1.5 mV
     - 0.7111
     - tt, sigma of 40 samples
     - schematic comparator, extracted monostable
   * - noise
     - at most 0.02 pC rms
     - 0.002886
     - fast_hot
     - extracted core
   * - droop
     - at most 5 uV/us
     - 0.009612
     - fast_hot temp=85
     - extracted core
   * - power
     - at most 15 mW
     - 5.563
     - tt
     - extracted core
   * - inl_stretch (stretch)
     - at most 0.5 % FS
     - 0.01178
     - fast_hot
     - extracted core
   * - noise_stretch (stretch)
     - at most 0.01 pC rms
     - 0.002886
     - fast_hot
     - extracted core
   * - gain_tt
     - 47.5 to 52.5 mV/pC
     - 49.41
     - tt
     - extracted core
   * - gain
     - 42.5 to 57.5 mV/pC
     - 44.87
     - slow_cold
     - extracted core
   * - integrator_pm
     - at least 60 deg
     - 84.53
     - fast_hot
     - schematic
   * - buffer_pm
     - at least 60 deg
     - 73.66
     - fast_hot
     - schematic
   * - monostable_pm
     - at least 60 deg
     - 71.15
     - fast_hot
     - schematic
   * - startup
     - at most 20 us
     - 0.9287
     - slow_cold
     - schematic
   * - model_gain
     - at most 1 %
     - 0.0442
     - fast_hot
     - model, from block runs with the extracted core
   * - sequencer_bench
     - at most 0
     - 0
     - tt
     - model and RTL
   * - sequencer_reset
     - at most 0
     - 0
     - tt
     - RTL
   * - flow_slack_slow
     - at least 0 ns
     - 0.2694
     - tt
     - routed sequencer
   * - flow_slack_fast
     - at least 0 ns
     - 0.113
     - tt
     - routed sequencer
   * - flow_violations
     - at most 0
     - 0
     - tt
     - routed sequencer
   * - second_hit
     - at most 0
     - 0
     - tt
     - extracted core
   * - early_strobe
     - -2 to 2 mV
     - 0.1867
     - fast_hot
     - extracted core
   * - strobe_latency
     - -2 to 2 mV
     - -0.4571
     - fast_hot
     - extracted core
   * - after_large
     - -2 to 2 mV
     - 0.02876
     - slow_cold
     - extracted core
   * - hit_settle
     - at most 1 mV
     - 0.0003286
     - tt
     - extracted core
   * - gate_length
     - at least 1.7 us
     - 1.794
     - fast_hot
     - extracted core
   * - gate_length_mismatch
     - at least 1.7 us
     - 1.77
     - fast_hot sample 21
     - extracted core
   * - tile_gate_match
     - at most 1 %
     - 0.5524
     - tt, sigma of 20 samples
     - bias, extracted gate reference and three extracted monostables
   * - gate_rmono_open
     - at most 250 us
     - 200.1
     - slow_cold
     - extracted core
   * - integrator_ramp
     - -1.4 to 1.4 mV/us
     - -0.5079
     - fast_hot
     - schematic
   * - integrator_ramp_mismatch
     - at most 4 mV/us
     - 1.545
     - tt, sigma of 40 samples
     - schematic
   * - pedestal_served
     - at least 1
     - 1
     - tt
     - extracted core
   * - pileup_50ns
     - -2 to 2 mV
     - 0.002
     - slow_cold
     - extracted core
   * - pileup_300ns
     - -2 to 2 mV
     - 0.002
     - slow_cold
     - extracted core
   * - pileup_600ns
     - -2 to 2 mV
     - -0.065
     - fast_hot
     - extracted core
   * - pileup_600ns_taken
     - at least 1
     - 1
     - tt
     - extracted core
   * - holdoff_2pc_minus10ns
     - -2 to 2 mV
     - 0.001
     - slow_cold
     - extracted core
   * - holdoff_2pc_minus2ns
     - -2 to 2 mV
     - -0.08
     - fast_hot
     - extracted core
   * - holdoff_2pc_0ns
     - -2 to 2 mV
     - -0.088
     - fast_hot
     - extracted core
   * - holdoff_2pc_plus5ns
     - -2 to 2 mV
     - -0.102
     - fast_hot
     - extracted core
   * - holdoff_2pc_plus100ns
     - -2 to 2 mV
     - -0.091
     - fast_hot
     - extracted core
   * - holdoff_2pc_plus5ns_taken
     - at least 1
     - 1
     - tt
     - extracted core
   * - holdoff_2pc_plus100ns_taken
     - at least 1
     - 1
     - tt
     - extracted core
   * - holdoff_0p2pc_minus10ns
     - -2 to 2 mV
     - -0.062
     - fast_hot
     - extracted core
   * - holdoff_0p2pc_minus2ns
     - -2 to 2 mV
     - -0.069
     - fast_hot
     - extracted core
   * - holdoff_0p2pc_0ns
     - -2 to 2 mV
     - -0.08
     - fast_hot
     - extracted core
   * - holdoff_0p2pc_plus5ns
     - -2 to 2 mV
     - -0.089
     - fast_hot
     - extracted core
   * - holdoff_0p2pc_plus100ns
     - -2 to 2 mV
     - -0.081
     - fast_hot
     - extracted core
   * - holdoff_0p2pc_plus5ns_taken
     - at least 1
     - 1
     - tt
     - extracted core
   * - holdoff_0p2pc_plus100ns_taken
     - at least 1
     - 1
     - tt
     - extracted core
   * - powerup_held
     - -2 to 2 mV
     - -0.008
     - slow_cold
     - extracted core
   * - powerup_hit
     - at least 1
     - 1
     - tt
     - extracted core
   * - model_gain_tt
     - 47.5 to 52.5 mV/pC
     - 49.43
     - tt
     - model, from block runs with the extracted core
   * - ac_gain_tt
     - 47.5 to 52.5 mV/pC
     - 49.15
     - tt
     - extracted core
   * - tile_false_gates
     - at most 0
     - 0
     - tt
     - tile of three channels, extracted cores
   * - tile_shift
     - -1 to 1 mV
     - -0.0723
     - fast_hot
     - tile of three channels, extracted cores
   * - tile_taken
     - at least 2
     - 2
     - tt
     - tile of three channels, extracted cores
   * - tile_power
     - at most 45 mW
     - 16.83
     - tt
     - tile of three channels, extracted cores, sequencers from the flow's report
   * - tile_channel_power
     - at most 15 mW
     - 5.701
     - tt
     - tile of three channels, extracted cores, sequencers from the flow's report
   * - core_delay
     - at most 10 ns
     - 4.863
     - slow_cold temp=85
     - extracted core alone
   * - reference_spread
     - at most 0.5 %
     - 0.2434
     - tt, sigma of 20 samples
     - extracted gate reference alone
   * - pedestal_trigger_gate
     - at least 1
     - 1
     - ff_cold_high sample 1
     - bias, level shifters, extracted comparator, monostable and gate reference
   * - pedestal_trigger_margin
     - at least 100 ns
     - 400.3
     - ff_cold_high sample 4
     - bias, level shifters, extracted comparator, monostable and gate reference

.. END RESULTS

Notes on the figures:

- The loop benches read the loop gain from each amplifier's error voltage, because the loops close
  inside their cells. While designing, a true break at the input pair in a flattened copy of the
  integrator gave phase margins about 8 degrees lower (81 deg at tt, 77 deg at fast_hot), and within 3
  degrees for the buffer. Those copies are not kept as benches. The regulator that holds RMONO, now in
  the gate reference, is driven by a current into its reference node, with 100 kOhm and 5 pF on RMONO.
  The locked row monostable_pm still names the monostable, where that loop lived before.
- The offset sigma at tt reads 0.71 to 0.92 mV over two draws of 40 samples.
- The offset row is judged on the comparator's schematic, as the specification asks. The offset bench
  builds the board, the bias, the divider, the schematic comparator (comparator_schematic, which make
  writes from the xschem netlist under its own name), the integrator held in reset and the extracted
  monostable as its load. The comparator fires about 0.8 mV early on average, so the threshold on IN
  sits near -6.2 mV against the -7 mV set on VTH, and the row counts only the spread about that mean.
  The same 40 seeds on the extracted comparator give 0.71 mV (a run of the same bench while designing).
  The extraction lists each of the pair's 16 fingers and each load segment as a device, and the kit's
  mismatch model draws W and L once for each device without scaling by area, so that part of the
  mismatch averages down by about the square root of the finger count. The previous bench, with every
  block a schematic, read 0.97 mV on these seeds, since its seeds fell on more devices. The row read
  0.92 mV until the bias gained its output for the gate reference. The bias's two new devices stand
  ahead of the comparator in the deck and move which draw falls on which device, and the same seeds
  now give 0.71 mV. With the old bias in a copy of the deck, made while designing, they gave 0.917 mV
  again, so the comparator itself did not change. The 0.71 mV on the extracted comparator above is
  from the old bias.
- The channel benches simulate signoff's extraction of the drawn cells less one floating net for each
  rppd, which holds that resistor's body and its capacitance. The kit's rppd model carries that
  capacitance, and with the floating nets the benches ran three times slower. signoff/pending lists this.
- The blocks' shortest benches at five crossings of the ranges (ss at 3.0 V and -20 C, ff at 3.0 V and
  85 C, each process with the other end's passives, and ff at 3.6 V and -20 C with wcs passives) met
  every row on the extracted core (``make crossings``, on the present design). doc/crossings.rst has
  the figures.

Droop
~~~~~

hold_droop holds 20 pC and then 0.2 pC for 100 us each, at 85 C, with the channel in its state of use:
the clock runs until ARM has fallen, so the integrator is re-armed while the hold holds, and the bench
fails unless RESET_N is low and HIT high 10 us into each hold. The droop is 0.009 to 0.011 uV/us at the
three corners, far below the 3 uV/us of a junction estimate that allows 10 pA on the hold node. We read
the sample-and-hold schematic alone at ff, 85 C and 3.6 V, holding 2.2 V, with each path's current
printed:

- The hold node leaks about 36 fA in all, which droops the 3 pF by 0.013 uV/us.
- The inner PMOS switch and its dummy sit in an n-well tied to OUT, which the buffer holds within
  0.12 mV of the hold node, so their 4.1 um2 of p+ junction on that node sees almost no bias and passes
  about 2 fA each. With that well on VDD the same run leaked 2 pA and drooped 0.73 uV/us.
- The only reverse-biased junction left is the 1 um2 drain of the NMOS switch to the substrate, about
  22 fA from the kit's junction model, the largest single path.
- The T-switch's middle node is driven from OUT, so the switch channels see only the buffer's offset
  across them and pass a few femtoamperes. The buffer's input gate draws 4 fA and the benches' 1 POhm
  rshunt 2 fA.
- The kit's cap_cmim model has no leakage, so the dielectric leakage of a real MIM capacitor is not in
  these figures.

Noise
~~~~~

The noise row is the integrating state's .noise at INT, weighted by the window from gate opening to
hold, over the charge gain (noise bench, extracted core). It leaves out the hold and its buffer. The
hold_noise run of ``make records`` (benches/hold_noise.sp, schematic, tt) gives 136 uV rms at OUT from
1 Hz to 1 GHz with INT driven ideally and the hold tracking into 15 pF. That holds the series resistor's
and switch's noise, which the 3 pF hold capacitor freezes as kT/C (37 uV at 27 C) when SAMPLE falls, and
the buffer's, which goes on in hold. Over the gain of 49.5 mV/pC it is 0.0027 pC. With the noise row's
worst of 0.0029 pC the total is about 0.0040 pC rms, against the limit of 0.02 pC, and it is an
estimate from .noise, since ngspice has no periodic noise analysis.

Input range
~~~~~~~~~~~

At 20 pC IN falls to -0.14 V (``make``, extracted core, typical), 1.34 V below VCM, and OUT holds 2.19 V.
Above 20 pC IN falls by about 66 mV per pC more, and the pad's diode to VSS, which is not part of this
IP, starts to conduct near -0.5 V, at about 26 pC. INT leaves the range of 1.2 to 2.2 V over which the
integrator was designed at the same 20 pC, so the range above 20 pC is not specified. No run covers it.

.. image:: waveforms.png

The waveforms are those of ``make`` at typical on 1, 10 and 100 photoelectrons, with the extracted
comparator, monostable and gate reference and the other blocks as schematics, from the clean-clone CI
run. The
picture is generated: ``make`` writes it to build/demo/waveforms.png with benches/plot_waveforms.py, and
doc/waveforms.png is a copy of it.

Layout
------

.. image:: layout.png

The comparator, the monostable and the gate reference are each drawn by one Magic script,
layout/comparator.tcl, layout/monostable.tcl and layout/gate_reference.tcl, from the kit's own device
generators. All three have zero DRC errors in the kit's KLayout deck and match their schematics in LVS
(``signoff run signoff/core.toml``, and ``signoff run signoff/gate_reference.toml`` for the gate
reference alone). The wiring capacitance is the sum of the extracted capacitors that the channel benches
simulate, without the rppd bodies' own nets (signoff/pending, extracted_rppd_bodies).

.. list-table::
   :header-rows: 1

   * - Cell
     - Size
     - Area
     - Wiring capacitance
   * - comparator
     - 61.4 x 44.4 um
     - 2723 um2
     - 230 fF
   * - monostable
     - 73.3 x 132.4 um
     - 9701 um2
     - 281 fF
   * - gate_reference
     - 100.1 x 62.9 um
     - 6295 um2
     - 210 fF

- In the comparator the input pair is one row of 16 fingers of 25 um in the order ABBA ABBA, with a dummy
  finger at each end, in its own well tied to the tail and inside a guard ring to VSS. The loads are ten
  rppd strips in the order D A B B A A B B A D, four in series for each load. M3 with M4 and M5 with M6
  share one diffusion each.
- In the monostable C2 is four equal cap_cmim squares in a 2 x 2 array, and MN1 sits beside MN2 in one
  orientation, so the mirror that takes IDIS onto C2 matches. The two units that take half of IDIS for
  the hold-off sit beside them in the same orientation. The floor current's PMOS and the hold-off's PMOS
  mirror sit in the PMOS row above, and the NMOS mirror that discharges C3 sits beside the bias diode. The timing comparator's divider is 33 rppd segments of 35 um, interleaved ABC CBA with a dummy at
  each end. A guard ring separates the timing comparator from the latch.
- In the gate reference the diode's four units and the three outputs sit in one row, dummy, MP1A, MP2A,
  MP1B, MP2B, MP1C, MP2C, MP1D, dummy, so that the diode and the outputs share one centre, with output B
  on it. The dummies have every terminal on VDD. The VDD/3 divider is interleaved as in the monostable,
  and the whole block sits in a substrate ring on VSS.

The pictures are generated: ``make layout`` draws them from the GDS with layout/plot_layout.py into
build/layout/, and doc/layout.png, doc/monostable.png and doc/gate_reference.png are copies of them.

The drawn cells take 18719 um2 (comparator, monostable and gate reference), beside the sequencer's
22775 um2 die from the flow.

Three-channel tile
------------------

spice/tile.spice places three channels beside each other on one gate resistor, as the reference design
did on its three-channel chip. Each channel keeps its own bias, comparator, monostable, integrator,
sample-and-hold and level shifters (channel_core), and one gate reference beside channel A holds the
shared RMONO pin at VDD/3 and sends each monostable its own 2.75 uA IDIS. The reference takes its tail
current from channel A's bias, so the tile needs channel A powered for any channel to gate. It sends
currents and never a gate voltage, so a channel's edges and the wire to it do not move another
channel's discharge current, and each monostable compares with its own VDD/3 divider, so no threshold
line runs between channels. B's and C's bias outputs for a reference are tied to VDD, where they carry
no current.

The three sequencers (rtl/tile_sequencer.sv) share CLK, RST_N, STROBE, READ_REQ and CLEAR, and one busy
line. A strobe is taken only while no channel is busy, by every channel whose gate is open, so that one
CLEAR answers one strobe. A strobe that arrives while any channel waits for CLEAR is lost on every
channel, which is the tile's dead time. A pedestal request likewise waits until no channel is busy.
Each monostable's hold-off runs on its own IDIS from the shared reference, as in the single channel, so
READ_TRIG keeps the margin that signoff/pedestal.toml shows for one channel. No tile bench asks for a
pedestal.

The analog part has VDD and AVSS, and the sequencers and the VDDD side of the level shifters have VDDD
and DVSS, each pair with its own pads at channel B and rails of 0.2 Ohm to A and C. Each channel
decouples its supply pairs on chip with cap_cmim units of 70 x 70 um (7.4 pF each), 88.8 pF (12 units)
on VDD and AVSS and 29.6 pF (4 units) on VDDD and DVSS, and VCM to its own AVSS with 14.8 pF (2 units), so
that VCM moves with the ground of the integrators that take it as their reference. The 18 units take
about 0.09 mm2 a channel, more than the drawn cells and the sequencer together. The sizes come from
estimates of the charge per edge and from the crosstalk bench with and without them, and no sweep of
sizes was run.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - IN_A, IN_B, IN_C
     - in
     - input network nodes, each pair of them separated by a VTH pin
   * - VTH_A, VTH_B, VTH_C
     - in
     - thresholds, one per channel, with 100 nF on the board
   * - VCM, RMONO
     - in, analog
     - shared input bias, and the one gate resistor of 100 kOhm to AVSS, with at most 5 pF on the pin
   * - OUT_A, OUT_B, OUT_C
     - out
     - held voltages into 15 pF each
   * - HIT_x, PEDESTAL_x, GATE_FAULT_x
     - out
     - each channel's flags, as in the single channel
   * - CLK, RST_N, STROBE, READ_REQ, CLEAR
     - in
     - shared 1.2 V logic
   * - VDD, AVSS
     - supply
     - analog supply and ground
   * - VDDD, DVSS
     - supply
     - the sequencers and the VDDD side of the level shifters

Three benches judge the tile, each against rows of our own.

- **tile_crosstalk** runs the analog tile with its logic nets set by the bench where the sequencers
  would switch them, as the driven benches do. Every supply, IN, VTH and VCM comes through a bond wire of
  0.5 Ohm and 1 nH, the die has 1.5 pF to the package's ground paddle, and neighbouring pads couple by
  10 fF, IN to IN as well. The d_cosim bridges draw no supply current, so the bench adds each
  sequencer's charge per clock edge and per output toggle from the routed design's power report as
  current pulses on VDDD and DVSS, edge by edge in windows around each onset and each fall of SAMPLE and
  as their mean current between them. It places 20 pC on A with B and C silent, then 20 pC on A with
  2 pC on B and C at the same time, then 2 pC on B and C alone, each strobed 1 us later. No gate may open
  on a channel without charge (tile_false_gates), B's and C's held 2 pC may move by at most 1 mV beside
  the 20 pC event (tile_shift), and both must be taken in both runs, with a gate on GATE_N, the
  integrator's step and OUT holding it (tile_taken), so that a lost event cannot read as no shift.
- **tile_gate_match** runs a bias, the gate reference and three extracted monostables with CMP driven
  through 1 kOhm, over 20 fixed-seed mismatch samples at tt. Channel A's gate length less the mean of
  the three may have at most 1% sigma (tile_gate_match). The gate reference's own configuration,
  signoff/gate_reference.toml, judges the spread of its three outputs alone (reference_spread, at most
  0.5% sigma over 20 samples).
- **tile_power** runs the whole tile with its three sequencers under one d_cosim, idle for 2 us, and adds
  three times the sequencer's idle power from the flow's report (141 uW each), printed on its own as
  sequencer_power_mw. Each channel may draw at most 15 mW (tile_channel_power) and the tile 45 mW
  (tile_power).

The figures below are from the clean-clone CI run, with the comparator, the monostables and the gate
reference extracted and the other blocks as schematics. Each gate lasted 1.969 us on A, B and C alike at
tt in a crosstalk run while designing.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - fast_hot
     - Row
   * - gates opened on a channel without charge
     - 0
     - 0
     - tile_false_gates, at most 0
   * - B's and C's held 2 pC beside 20 pC on A, less alone (mV)
     - -0.066 / -0.066
     - -0.072 / -0.072
     - tile_shift, -1 to 1 mV
   * - B's and C's events taken in both runs
     - 2
     - 2
     - tile_taken, at least 2
   * - A's 20 pC events taken
     - 2
     - 2
     -
   * - A's gate less the mean of three, sigma of 20 samples
     - 0.55%
     -
     - tile_gate_match, at most 1%
   * - the reference's output A less the mean, sigma of 20 samples
     - 0.24%
     -
     - reference_spread, at most 0.5%
   * - power of A (with the gate reference) / B / C, each with its sequencer (mW)
     - 5.701 / 5.564 / 5.564
     -
     - tile_channel_power, at most 15 mW
   * - tile power, of which the sequencers from the flow's report (mW)
     - 16.83, of which 0.42
     -
     - tile_power, at most 45 mW

We ran tile_crosstalk once without the decoupling at tt, outside CI (``make records``, record
tile_crosstalk_bare, on 986ec54, before the hold-off's sink moved to IDIS). It opened no false gate and took every event, and B's and
C's held 2 pC moved by -0.116 mV beside the 20 pC event, against -0.066 mV with the decoupling. The
bench therefore sees the coupling that it bounds, and the decoupling removes about 40% of it. The rest
comes through the bond wires, VCM and the pads, and stays 15 times inside the row's limit of 1 mV.

At slow_cold no crosstalk run has finished. Three runs stopped before the first event after 8 to 13
CPU-minutes, and a 0.3 us run took 0.17 s a time point, seven times as long as at tt, with Newton
iterations that did not converge. We have not found the cause, so the crosstalk rows stand at tt and
fast_hot and the corner is listed in signoff/pending.

A shared pin is a shared failure. With RMONO open every channel's gate ends on its floor current after
115 to 200 us and every strobe is refused with GATE_FAULT (Gate fault, above). With RMONO shorted every
gate lasts 227 to 290 ns, so the tile goes nearly silent.

Benches
-------

Each bench is a plain ngspice deck that signoff runs at each corner. The benches whose rows judge the
logic with the analog keep the sequencer's RTL under d_cosim, with the bridges from the routed design:
channel_gain, powerup, hold_droop, the model's channel run and tile_power. The driven benches, inl,
power, pileup, holdoff_2pc, holdoff_0p2pc and tile_crosstalk, run with no clock and no XSPICE device,
and set KEEP, SAMPLE and ARM themselves where the sequencer would. timing and noise hold the logic nets at fixed levels, and
comparator_offset has no logic.

- **Edges from the routed design.** flow/edges.py writes the bridges (spice/sequencer_edges.spice) and
  the driven benches' edge times (spice/sequencer_timing.spice) from one timing run of the routed
  sequencer, so no edge is typed twice. The driven benches pause 3 ns ahead of each scheduled edge and
  set it then, as a ramp straight onto the on-chip net with the bridge's slope, and fail unless every
  ramp starts and ends within 0.5 ps of a time point. A strobe is taken at the third clock edge after it
  if the synchronised gate is high, SAMPLE falls 8 cycles later, KEEP 2 cycles after SAMPLE, and ARM
  rises at the third edge after GATE_N falls and falls at the fourth edge after it rises. The steps that the
  driven benches share are sourced once from benches/ (edge_slots.spice, place_pulse.spice,
  next_pause.spice, edges_due.spice, gate_opens.spice, gate_closes.spice and ramp_check.spice), and
  each deck keeps its own stops, since a stop set in a sourced file does not take effect.
- **Which bench judges what.** The driven benches judge the analog channel under the sequence that the
  RTL gives, and count a case as taken only from GATE_N and the held value. Whether the sequencer takes
  a strobe, and when HIT rises, is judged on the RTL with the channel's model in tests/sequencer_tb.sv
  (row sequencer_bench), and with the analog channel in channel_gain and powerup. channel_gain also
  fails unless ARM rises within half a cycle of the edge that the driven benches give it, after each of
  its six gates.
- **PMT pulse.** The pulse is a PWL voltage, one volt per ampere, driving a transconductance
  (benches/pmt_pulse.spice, generated by benches/pmt_pulse.py), with a vertex every 0.25 ns over its
  first 23 ns. A PWL current source had moved to its next vertex only when a time point landed on the
  last, so a pulse could lose its vertices partway. Every bench that judges a charge or a delay sources
  benches/onset_check.spice, which fails the run unless each of the 93 onset vertices of every event lies
  within 0.5 ps of a time point.
- **Clock.** The clock's driver has 50 Ohm and no pad capacitor, since the pad's 50 ps tail after every
  edge held the step near a picosecond for three quarters of a channel run's time points. The clock's
  input bridge has one threshold at half of VDDD, so it never reads X, which Icarus had counted as a
  second rising edge. channel_gain also sets xtrtol=7.
- **Step caps and tolerances.** timing and core_timing cap the step at 0.5 ns, pedestal_trigger at 1 ns
  and gate_length at 4 ns.
  inl runs at reltol 1e-5 with a 5 ns cap, since at the sign-off's 1e-4 it held 20 pC 80 uV low, 0.003%
  FS of INL (Records).

The table gives each bench's CPU time at each corner, in seconds, summed over its ngspice processes
(temperatures and samples included), tt / slow_cold / fast_hot. Both columns are clean-clone CI runs of
``bash .ci/run`` on this machine with nothing else running, the first on 260ff23, the channel before the
gate reference and the tile, and the second on 986ec54, before the hold-off's sink moved to IDIS. ngspice
here prints no CPU time, so a sampler read each ngspice process's CPU time from /proc every half second
during the runs, keyed by its run folder. It started about three minutes into the first run, and runs
shorter than a few seconds are left out of both. The channel benches, whose decks did not change, took
from 15% less to 40% more CPU in the second run, so the machine's speed moved between the runs as it had
before. signoff/pedestal.toml, added since, took 388 CPU-seconds over its 12 runs of pedestal_trigger, by
/usr/bin/time on ``signoff run signoff/pedestal.toml`` alone while designing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Simulated
     - 260ff23
     - 986ec54
   * - inl
     - 26.1 us
     - 234 / 364 / 229
     - 238 / 376 / 224
   * - channel_gain
     - 24.3 us
     - 194 / 293 / 187
     - 209 / 320 / 201
   * - pileup
     - about 17 us
     - 108 / 143 / 90
     - 92 / 125 / 87
   * - holdoff_2pc
     - about 31 us
     - 166 / 251 / 159
     - 159 / 251 / 153
   * - holdoff_0p2pc
     - about 32 us
     - 180 / 266 / 157
     - 174 / 268 / 165
   * - powerup
     - 38.1 us
     - 154 / 247 / 150
     - 164 / 268 / 159
   * - hold_droop, at 85 C
     - 226 us
     - 151 / 148 / 151
     - 150 / 154 / 163
   * - timing, three temperatures
     - 5 x 150 ns each
     - 81 / 90 / 102
     - 113 / 115 / 96
   * - model
     - blocks and 7.1 us
     - 181 / 251 / 165
     - 211 / 270 / 189
   * - comparator_offset, 40 samples at tt
     - 6 us or less
     - 199
     - 187
   * - gate_length, 40 samples at fast_hot and nominal
     - 4 us
     - 3 / 3 / 113
     - 115 at fast_hot
   * - gate_fault, RMONO open and shorted
     - up to 250 us
     - 
     - 18 / 19 / 16
   * - tile_crosstalk, tt and fast_hot
     - 9.9 us
     - 
     - 946 / - / 922
   * - tile_gate_match, 20 samples at tt
     - 4 us
     - 
     - 245
   * - tile_power, at tt
     - 2 us
     - 
     - 140
   * - the divider fault's model run
     - blocks and 7.1 us
     - 192
     - 179
   * - all ngspice runs that the sampler saw
     - 
     - 5491 (92 minutes)
     - 8269 (138 minutes)

The whole clean-clone CI took 19 min 46 s of wall time and 104.0 CPU-minutes on 260ff23, 33 min 30 s
and 147.2 CPU-minutes on 986ec54, and 45 min 22 s and 222.4 CPU-minutes on the present design (by
/usr/bin/time), on eight cores, and ended SIGNOFF PASS on every configuration each time. Earlier runs of
260ff23's content had taken 90.5 and 120.9 CPU-minutes, and a second run of 986ec54's content took
178.6. The present design's monostable did not make the benches slower: inl and timing at tt, each run
side by side with its old version while designing, took 248 and 97 CPU-seconds with the old hold-off
sink and 241 and 102 with the new one. The tile's benches add about 38 CPU-minutes, of which tile_crosstalk takes 31, and the run
is more than twice CI's budget of 100 CPU-minutes (signoff/pending, ci_cpu_budget). On a machine of two
cores it would take at least 111 minutes, half its CPU time.

Runs
----

.. list-table::
   :header-rows: 1

   * - Figures
     - Run
   * - Results, the model's gain at each corner, the sequencer's slacks, the tile's rows
     - ``make test`` (what CI runs): ``signoff run`` on signoff/apugate.toml, signoff/core.toml,
       signoff/gate_reference.toml and signoff/pedestal.toml
   * - Results table
     - ``python3 doc/results.py doc/datasheet.rst`` after that run
   * - Block figures, transfer curve, walk, delay plot, hold noise, INL at half the step, the tile's
       crosstalk without decoupling
     - ``make records``
   * - Waveforms, input swing at 20 pC
     - ``make``
   * - Layout and its picture
     - ``make layout``
   * - Crossings of the ranges
     - ``make crossings`` (doc/crossings.rst)

Open items
----------

signoff/pending lists what stays open, with its reason. No row of the specification is unmet. The
items are these:

- the floating rppd bodies of signoff's extraction, a limit of the tool;
- the sequencer's timing on one extraction at both corners, without a KLayout DRC run;
- the tile's crosstalk at slow_cold, where no run has finished, so its rows stand at tt and fast_hot;
- the whole CI run's CPU time, above its budget of 100 CPU-minutes once the tile's crosstalk bench runs.
