Design failures
===============

Each entry is a failure met while designing, with its cause and the fix now in the design.

Sequencer
---------

- **Pedestal trigger inside the hold-off.** The sequencer's case bench (tests/sequencer_cases_tb.sv)
  saw READ_TRIG 55 ns after the synchronised gate fell, while ARM still held the integrator out of
  reset. The count of cycles with the gate low was reset only on the falling edge, so in the cycle of
  that edge it still held its saturated value from before the gate. The counts of cycles with the
  gate high and with it low are now cleared by the gate's level.
- **Empty hold capacitor at the first event.** The first channel_gain run held its first 2 pC event
  48 mV low. The hold capacitor came up at 0 V, and 200 ns of tracking could not bring it and the
  NMOS-input buffer up to 1.3 V through 5 kOhm. After reset the sequencer now tracks the reset level once
  for 40 cycles, and the first event reads as every later one.

Integrator
----------

- **Dead first stage.** A drain of the second input transistor was wired to the wrong net, which left the
  first stage with no output. The schematic was corrected.
- **Mirror in triode.** The first stage's cascode mirror sat in triode until its bias diode was made
  longer.
- **Offset.** The offset sigma was 0.78 mV against the 0.8 mV budget, with no margin, until the input pair
  and the mirror were made larger. It is now 0.52 mV over 30 seeds.

Sample-and-hold
---------------

- **Slow tracking.** The first 2 um switches could not follow a rising 1 V step at slow_cold (17 mV short
  after 200 ns). The switches were widened to 8 um (NMOS) and 16 um (PMOS) on the outer side.
- **Leaking hold node.** With the PMOS switches' n-well at VDD the hold node leaked 21 pA at 85 C. With the
  well on the T-switch's middle node instead, its junction was forward-biased and the pedestal step
  reached 13 mV. The inner switch and its dummy now have their well on OUT, which removes both.
- **Pedestal from the outer switch.** The outer switch dumped its charge through the inner one until the
  switch timing was staggered, so the inner switch now opens first.

Bias
----

- **Mismatch.** The first, smaller core gave 3.5% sigma of output current, dominated by the NMOS mirror.
  The core devices were enlarged, for 1.7%.
- **Start-up overshoot.** With a 1/1 um kick device the outputs overshot to five times their value after a
  1 us ramp. A 1/4 um device keeps the peak near 1.8 times, with the same settling time.
- **False slow settling.** A run at ss and 85 C without gear integration alternated the current by 6%
  between time points and read 60 us of settling. With gear integration it settles in 0.87 us, and the
  bench now takes the final value as the mean of the last 10 us.

Level shifters
--------------

- **Slow level_up.** With 1 um loads and 6 um pull-downs, Y fell in 3.5 ns at slow_cold. Loads of 0.5 um
  and pull-downs of 10 um give 2.05 ns.
- **Glitch at power-up.** Y rose to 2.7 V during a 1 us VDD ramp with VDDD at 0, because the VDDD-good
  detector's weak pull-up was too slow. A 54 fF cap_cmim from VDD to the detector node holds it.
