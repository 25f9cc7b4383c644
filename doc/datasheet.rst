Apugate datasheet
=================

Apugate is one self-gated charge-integrating readout channel for a photomultiplier anode, in IHP SG13G2.
It converts anode pulses of 0.2 to 20 pC into a held voltage from 1.2 to 2.2 V, at 50 mV per pC, and
flags the result for the readout ADC. It needs no external gate and no analog delay. The analog channel
uses sg13_hv devices on VDD (3.0 to 3.6 V), and its sequencer is sg13g2_stdcell logic on VDDD (1.2 V).

Every figure here comes from the schematic, simulated in ngspice with junction areas and estimated wire
loads, and names the bench that made it. No part of the channel is drawn yet.

Operation
---------

The anode is AC-coupled to IN through 100 nF on the board, and the cable and board capacitance at the
anode (C_net, 10 pF) takes the pulse's charge first. On chip, R1 (20 kOhm) returns IN to VCM and R2
(20 kOhm) drains the charge into the integrator's summing node, so the network empties in
C_net (R1 || R2) = 100 ns and half of the charge reaches the 10 pF feedback capacitor.

- **Armed.** The integrator is held in reset as a unity-gain follower, so the summing node sits at VCM
  and does not step when the gate opens. RESET_N is high exactly while GATE, ARM or KEEP is high, and the
  integrator is in reset while it is low.
- **Gate.** The comparator fires when IN falls below VTH (VCM - 7 mV from the board). Its rising edge,
  differentiated, sets the monostable's latch directly and opens the reset switch. The monostable's own
  timing comparator ends the gate after about 2.0 us with RMONO = 100 kOhm.
- **Strobe.** A strobe from the experiment, 0.1 to 1.5 us after the hit, is synchronised by two
  flip-flops. If the synchronised gate is high and no result is waiting, the sequencer raises KEEP and
  SAMPLE. SAMPLE lasts at least 8 cycles and until the gate has been open for 32 cycles, KEEP falls two
  cycles later, and HIT rises four cycles after that, once OUT has settled into its 15 pF load.
- **Readout.** OUT holds the result until CLEAR, which drops HIT and PEDESTAL. Strobes are ignored while
  a result waits, and the integrator still re-arms after every gate.
- **Re-arm.** ARM is the synchronised gate held one more cycle, so reset waits for the sequencer. The
  monostable ignores comparator edges while RESET_N is high and for 500 ns after it falls, so a following
  hit is either taken whole or not at all.
- **Pedestal.** READ_REQ asks for a pedestal. Once no result waits and the gate has been low for 40
  cycles, the sequencer pulses READ_TRIG, which forces the comparator and opens a gate with no charge, and
  strobes itself PEDESTAL_DELAY cycles later. The result is flagged by HIT with PEDESTAL high. If no gate
  opens within 4 cycles the request is dropped. External strobes are ignored from READ_TRIG until the
  pedestal is held or dropped.
- **Power-up.** level_up holds its outputs low while VDDD is below about 0.7 V, and GATE reaches the
  sequencer inverted, so a missing VDD reads as no gate. After reset the sequencer tracks the reset level
  once for 40 cycles, so the hold capacitor starts from a valid level. With the 1 MOhm board return the
  100 nF coupling capacitor charges for tens of milliseconds after power-up, and IN sits past the
  threshold meanwhile, so the channel is blind then. The plan estimates 53 ms, and no run covers it yet.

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
     - external resistor to VSS, 100 kOhm for a 2.0 us gate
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
     - readout done
   * - HIT
     - out
     - 1.2 V logic
     - the held value is valid
   * - PEDESTAL
     - out
     - 1.2 V logic
     - valid with HIT, the held value is a pedestal
   * - VDD, VDDD, VSS
     - supply
     -
     - 3.3 V analog, 1.2 V logic, ground

Blocks
------

Each leaf block is an xschem schematic in xschem/, and spice/channel.spice joins them. The currents are
from VDD at typical, from the blocks' own runs made while designing them.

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
     - differentiator set path into an SR latch, C2 (2.42 pF) discharged by a quarter of the RMONO
       current against VDD/3, the 500 ns hold-off, and RESET_N from GATE, ARM and KEEP
     - 50 uA
   * - integrator
     - two-stage Miller amplifier, PMOS pair (300/1.5 um), Cf 10 pF cap_cmim, complementary reset switch
     - 700 uA
   * - sample_hold
     - 5 kOhm rppd, complementary T-switch with its middle node driven from OUT, Ch 3 pF, two-stage
       follower with an NMOS pair
     - 487 uA
   * - bias
     - PMOS beta multiplier (5 uA a branch) with start-up, four 10 uA outputs
     - 50 uA
   * - level_up, level_down
     - cross-coupled shifter with a VDDD-good detector, and an HV inverter on VDDD
     - under 1 uA each

Results
-------

The figures come from ``signoff run signoff/apugate.toml`` on the schematic, at the corners tt (3.3 V,
27 C), slow_cold (ss, res and cap wcs, 3.0 V, -20 C) and fast_hot (ff, res and cap bcs, 3.6 V, 85 C).
Delay and walk are the worst of -20, 27 and 85 C at each corner, and droop is taken at 85 C. The offset
is the sigma over 40 fixed-seed mismatch samples at tt.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow_cold
     - fast_hot
   * - INL, 0.2 to 20 pC (% FS)
     - at most 1
     - 0.0089
     - 0.0096
     - 0.0079
   * - Delay, 1 pe (ns)
     - at most 10
     - 4.37
     - 5.14
     - 3.77
   * - Walk, 1 to 100 pe (ns)
     - at most 6
     - 1.89
     - 2.32
     - 1.56
   * - Threshold offset sigma (mV)
     - at most 1.5
     - 1.00
     -
     -
   * - Input-referred noise (pC rms)
     - at most 0.02
     - 0.0027
     - 0.0027
     - 0.0027
   * - Hold droop at 85 C (uV/us)
     - at most 5
     - 0.0085
     - 0.0095
     - 0.0093
   * - Quiescent power (mW)
     - at most 15
     - 5.47
     -
     -
   * - Gain, 2 to 10 pC (mV/pC)
     - 47.5 to 52.5 at tt, 42.5 to 57.5
     - 49.51
     - 44.96
     - 55.04
   * - Integrator phase margin (deg)
     - at least 60
     - 89.1
     - 92.9
     - 85.1
   * - Hold buffer phase margin (deg)
     - at least 60
     - 78.1
     - 81.8
     - 73.7
   * - Bias start-up (us)
     - at most 20
     - 0.64
     - 0.81
     - 0.60

Notes on the figures:

- The gain follows the cap_cmim corner of the 10 pF feedback capacitor (10% high at wcs), since the
  divider's ratio does not move with the rppd corner. The single-photoelectron fit calibrates it.
- The noise is read at INT with the hold idle, and so leaves out the hold's kT/C on 3 pF (37 uV, or
  0.0007 pC at 27 C) and its buffer. We checked once on a lone rppd that .noise gives its thermal noise.
- The loop benches read the loop gain from each amplifier's error voltage, because both loops close
  inside their cells. While designing, a true break at the input pair in a flattened copy of the
  integrator gave phase margins about 8 degrees lower (81 deg at tt, 77 deg at fast_hot), and within 3
  degrees for the buffer. Those copies are not kept as benches.
- The comparator fires about 1 mV early on average, so the threshold on IN sits near -6 mV against the
  -7 mV set on VTH. The offset row counts only the spread about that mean.
- The monostable's hold-off is made from the bias current, so it follows the bias block's spread
  (7.4 uA at slow_cold to 14 uA at fast_hot). READ_TRIG waits 40 cycles after the gate to cover it.
- channel_gain also holds 2 pC after 10 pC, 2 pC strobed at 1.5 us and at 0.1 us, and a pedestal, and
  checks that a hit just after an unstrobed gate is not taken. Those figures are in its log and in the
  project's own rows of signoff/apugate.toml.

.. image:: waveforms.png

The waveforms are those of ``make`` at typical on 1, 10 and 100 photoelectrons, from the schematic. The
picture is generated: ``make`` writes it to build/demo/waveforms.png with benches/plot_waveforms.py, and
doc/waveforms.png is a copy of it.

Open items
----------

The model and its row, the sequencer's own bench, reset test and flow, and the drawn core with its
extracted runs are not built yet. No figure here comes from the model or from an extracted layout. Each
open item is listed, with its reason, in signoff/pending.
