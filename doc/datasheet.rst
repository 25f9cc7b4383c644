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
- **Pedestal.** READ_REQ asks for a pedestal. Once no result waits and the gate has been low for 32
  cycles, the sequencer pulses READ_TRIG, which forces the comparator and opens a gate with no charge, and
  strobes itself PEDESTAL_DELAY cycles later. The result is flagged by HIT with PEDESTAL high. If no gate
  opens within 4 cycles the request is dropped. External strobes are ignored from READ_TRIG until the
  pedestal is held or dropped.
- **Power-up.** level_up holds its outputs low while VDDD is below about 0.7 V, and GATE reaches the
  sequencer inverted, so a missing VDD reads as no gate. After reset the sequencer tracks the reset level
  once for 40 cycles, so the hold capacitor starts from a valid level. With the 1 MOhm board return the
  100 nF coupling capacitor charges for about 53 ms after power-up, and IN sits past the threshold for that
  time, so the channel is blind then.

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

Results
-------

RESULTS_DATASHEET

.. image:: waveforms.png

The waveforms are those of ``make`` at typical on 1, 10 and 100 photoelectrons (schematic).

Open items
----------

OPEN_ITEMS
