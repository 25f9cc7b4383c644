Apugate tile quiescent power from both supply pairs, idle and armed, with its sequencers
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam analog_supply={vdd}
.csparam logic_supply={vddd}
.include tile_board.spice
.include ../spice/tile.spice

* INITIAL STATE
* Each monostable's latch is bistable, so the operating point may find it set. It starts reset, as it
* comes up from a supply ramp.
.ic v(xtile.xanalog.xcore_a.xmonostable.q)=0 v(xtile.xanalog.xcore_b.xmonostable.q)=0
+ v(xtile.xanalog.xcore_c.xmonostable.q)=0

* The operating point of the tile at slow_cold failed with the default 100 iterations and passed with
* 1000 in the crosstalk bench.
.option itl1=1000

* TILE
* The whole tile with its sequencers under d_cosim. RST_N rises at 50 ns, each sequencer tracks the hold
* once, from the fourth clock edge to the 44th, and then idles with every output low.
xtile IN_A IN_B IN_C VTH_A VTH_B VTH_C VCM RMONO OUT_A OUT_B OUT_C
+ HIT_A HIT_B HIT_C PEDESTAL_A PEDESTAL_B PEDESTAL_C GATE_FAULT_A GATE_FAULT_B GATE_FAULT_C
+ CLK RST_N STROBE READ_REQ CLEAR VDD AVSS VDDD DVSS tile
vclk clk_source 0 pulse(0 {vddd} 5n 1n 1n 11.5n 25n)
rclk clk_source CLK 50
vrst rst_source 0 pwl(0 0 50n 0 51n {vddd})
rrst rst_source RST_N 50
crst RST_N 0 1p
rstrobe STROBE 0 50
cstrobe STROBE 0 1p
rread READ_REQ 0 50
cread READ_REQ 0 1p
rclear CLEAR 0 50
cclear CLEAR 0 1p
chit_a HIT_A 0 5f
chit_b HIT_B 0 5f
chit_c HIT_C 0 5f
cpedestal_a PEDESTAL_A 0 5f
cpedestal_b PEDESTAL_B 0 5f
cpedestal_c PEDESTAL_C 0 5f
cfault_a GATE_FAULT_A 0 5f
cfault_b GATE_FAULT_B 0 5f
cfault_c GATE_FAULT_C 0 5f

* SEQUENCERS
* The bridges of d_cosim draw no supply current, so the three sequencers' idle power, their clock's and
* their leakage from the routed design's power report, is added to the simulated figures.
.include ../spice/sequencer_supply.spice
.csparam sequencer_power={sequencer_idle_power}

.save i(vvdd) i(vvddd) @r.xtile.xanalog.rrail_vdd_a[i] @r.xtile.xanalog.rrail_vdd_b[i]
+ @r.xtile.xanalog.rrail_vdd_c[i] @r.xtile.xanalog.rrail_vddd_a[i] @r.xtile.xanalog.rrail_vddd_b[i]
+ @r.xtile.xanalog.rrail_vddd_c[i] v(xtile.sample_a) v(xtile.sample_b) v(xtile.sample_c)
.control
tran 2n 2u

* FIRST TRACK
* Every channel's SAMPLE must have fallen by the time the currents are taken.
let falls = 0 * vector(3)
let fall = -1
meas tran fall when v(xtile.sample_a)=0.5 fall=1
let falls[0] = fall
let fall = -1
meas tran fall when v(xtile.sample_b)=0.5 fall=1
let falls[1] = fall
let fall = -1
meas tran fall when v(xtile.sample_c)=0.5 fall=1
let falls[2] = fall
if vecmin(falls) < 0 or vecmax(falls) > 1.5u
  echo "Error: a channel's first track did not end before the currents are taken"
end

* CURRENTS
* The currents are taken over the last 0.5 us. The board's supplies source current, which reads
* negative, and each rail's current runs from the pads to its channel.
let vdd_current = 1
let vddd_current = 1
meas tran vdd_current avg i(vvdd) from=1.5u to=2u
meas tran vddd_current avg i(vvddd) from=1.5u to=2u
if vdd_current >= 0 or vddd_current > 0
  echo "Error: a supply current was not measured, or flows into its supply"
end
let analog_currents = 0 * vector(3)
let logic_currents = 0 * vector(3)
let analog_current = -1
let logic_current = -1
meas tran analog_current avg @r.xtile.xanalog.rrail_vdd_a[i] from=1.5u to=2u
meas tran logic_current avg @r.xtile.xanalog.rrail_vddd_a[i] from=1.5u to=2u
let analog_currents[0] = analog_current
let logic_currents[0] = logic_current
let analog_current = -1
let logic_current = -1
meas tran analog_current avg @r.xtile.xanalog.rrail_vdd_b[i] from=1.5u to=2u
meas tran logic_current avg @r.xtile.xanalog.rrail_vddd_b[i] from=1.5u to=2u
let analog_currents[1] = analog_current
let logic_currents[1] = logic_current
let analog_current = -1
let logic_current = -1
meas tran analog_current avg @r.xtile.xanalog.rrail_vdd_c[i] from=1.5u to=2u
meas tran logic_current avg @r.xtile.xanalog.rrail_vddd_c[i] from=1.5u to=2u
let analog_currents[2] = analog_current
let logic_currents[2] = logic_current
if vecmin(analog_currents) <= 0 or vecmin(logic_currents) < -1n
  echo "Error: a channel's supply current was not measured, or flows back to the pads"
end

* FIGURES
* Channel A carries the gate reference. Each channel's sequencer is its own.
let circuit_power_mw = -(analog_supply * vdd_current + logic_supply * vddd_current) * 1000
let sequencer_power_mw = 3 * sequencer_power * 1000
let power_mw = circuit_power_mw + sequencer_power_mw
let channel_powers_mw = (analog_supply * analog_currents + logic_supply * logic_currents + sequencer_power) * 1000
let channel_power_mw = vecmax(channel_powers_mw)
let channel_a_mw = channel_powers_mw[0]
let channel_b_mw = channel_powers_mw[1]
let channel_c_mw = channel_powers_mw[2]
echo "circuit_power_mw = $&circuit_power_mw"
echo "sequencer_power_mw = $&sequencer_power_mw"
echo "power_mw = $&power_mw"
echo "channel_a_mw = $&channel_a_mw"
echo "channel_b_mw = $&channel_b_mw"
echo "channel_c_mw = $&channel_c_mw"
echo "channel_power_mw = $&channel_power_mw"
.endc
.end
