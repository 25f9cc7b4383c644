Apugate pedestal trigger after a gate, against the monostable's hold-off
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam half_vdd={vdd/2} half_vddd={vddd/2} logic_high={vddd}
.include board.spice
.include ../spice/sequencer_timing.spice
.csparam clock_period=25n

* SUPPLIES AND REFERENCES
vvdd vdd_board 0 {vdd}
rvdd vdd_board VDD 0.5
vvddd vddd_board 0 {vddd}
rvddd vddd_board VDDD 0.5
vvcm vcm_board 0 1.2
rvcm vcm_board VCM 10
cvcm VCM 0 100n
vvth vth_board 0 {1.2 - threshold}
rvth vth_board VTH 10
cvth VTH 0 100n
rmono RMONO 0 100k
cpin RMONO 0 5p

* INPUT NETWORK
* No charge arrives. The integrator in reset holds SUM at VCM, so the bench stands in for the divider with
* 10 kOhm, as core_timing does.
xboard anode IN board
rdivider IN VCM 10k

* CHANNEL BLOCKS
* The blocks that a pedestal's trigger passes, with the bias block and the gate reference as the channel
* has them. The integrator and the sample-and-hold are left out, and their bias outputs sink into 10 kOhm.
xbias VDD 0 ib_cmp ib_mono ib_int ib_sh ib_ref bias
rint ib_int 0 10k
rsh ib_sh 0 10k
xreference VDD 0 ib_ref RMONO idis 0 0 gate_reference
xcomparator VDD 0 ib_cmp VTH IN read_trig_hv cmp comparator
xmonostable VDD 0 ib_mono cmp idis arm_hv 0 gate reset_n monostable
xdown_gate VDDD 0 0 gate gate_n level_down
xup_arm VDD VDDD 0 0 arm arm_hv level_up
xup_read_trig VDD VDDD 0 0 read_trig read_trig_hv level_up
xarm arm scheduled_level
xread_trig read_trig scheduled_level

* WIRE LOADS
* As in the channel, with the integrator's reset switch on RESET_N.
ccmp cmp 0 20f
cidis idis 0 30f
cgate gate 0 30f
creset reset_n 0 230f
cgate_n gate_n 0 20f
carm arm 0 20f
cread_trig read_trig 0 20f

* SCHEDULED LOGIC
* ARM and READ_TRIG are standard-cell outputs, set by the control block while the run is paused, as PWL
* currents into 1 Ohm.
.subckt scheduled_level SOURCE
ilevel 0 level pwl(1 0 2 0)
rlevel level 0 1
elevel SOURCE 0 level 0 1
.ends scheduled_level

* The latch is bistable, so the operating point may find it set. It starts reset, as from a supply ramp.
.ic v(xmonostable.q)=0

* SEQUENCE
* The registers see clock edge N at CLOCK_FIRST + N CLOCK_PERIOD. GATE_N reaches two synchronising flops,
* so the synchronised gate follows at the second edge after GATE_N crosses. ARM rises one edge after the
* synchronised gate and falls two edges after it. A pending request is served 40 cycles after the
* synchronised gate falls (READ_WAIT), when READ_TRIG rises for two cycles. The first gate is opened by a
* READ_TRIG at edge 8. Each edge starts its ramp the routed output's delay after the clock.
.save v(gate) v(gate_n) v(reset_n) v(read_trig_hv) v(xmonostable.en)
.control
let clock_first = 5.5n + clock_arrival
let failed = 0

* FIRST GATE
let trig_rise = clock_first + 8 * clock_period + read_trig_rise
let trig_fall = clock_first + 10 * clock_period + read_trig_fall
let wave = 0 * vector(8)
let wave[0] = trig_rise
let wave[2] = trig_rise + read_trig_rise_ramp
let wave[3] = logic_high
let wave[4] = trig_fall
let wave[5] = logic_high
let wave[6] = trig_fall + read_trig_fall_ramp
alter @i.xread_trig.ilevel[pwl] = wave
stop when time > 50n when v(gate_n) < $&half_vddd
tran 1n 5u
delete all
let now = time[length(time) - 1]
if now < trig_rise
  echo "Error: the first READ_TRIG opened no gate"
  let failed = 1
end

* ARM RISES
let edge = floor((now + gate_n_fall_delay - clock_first) / clock_period) + 1
let arm_rise_at = clock_first + (edge + 2) * clock_period + arm_rise
let wave = 0 * vector(4)
let wave[0] = arm_rise_at
let wave[2] = arm_rise_at + arm_rise_ramp
let wave[3] = logic_high
alter @i.xarm.ilevel[pwl] = wave
let between = (now + arm_rise_at) / 2
stop when time > $&between when time < 0
stop when time > $&arm_rise_at when v(gate_n) > $&half_vddd
resume
delete all
let now = time[length(time) - 1]
if now < arm_rise_at
  echo "Error: the first gate did not close"
  let failed = 1
end

* ARM FALLS AND THE PEDESTAL IS TRIGGERED
let edge = floor((now + gate_n_rise_delay - clock_first) / clock_period) + 1
let arm_fall_at = clock_first + (edge + 3) * clock_period + arm_fall
let trig_rise = clock_first + (edge + 42) * clock_period + read_trig_rise
let trig_fall = clock_first + (edge + 44) * clock_period + read_trig_fall
let wave = 0 * vector(4)
let wave[0] = arm_fall_at
let wave[1] = logic_high
let wave[2] = arm_fall_at + arm_fall_ramp
alter @i.xarm.ilevel[pwl] = wave
let wave = 0 * vector(8)
let wave[0] = trig_rise
let wave[2] = trig_rise + read_trig_rise_ramp
let wave[3] = logic_high
let wave[4] = trig_fall
let wave[5] = logic_high
let wave[6] = trig_fall + read_trig_fall_ramp
alter @i.xread_trig.ilevel[pwl] = wave
let between = (now + arm_fall_at) / 2
let finish = trig_fall + 200n
stop when time > $&between when time < 0
stop when time > $&finish
resume
delete all

* MEASUREMENTS
* A gate counts where GATE rises while READ_TRIG is high, since the comparator is forced only then.
let rearm = -1
let enabled = -1
let triggered = -1
let opened = -1
meas tran rearm when v(reset_n)=$&half_vdd fall=1 td=$&now
if rearm > now
  meas tran enabled when v(xmonostable.en)=$&half_vdd rise=1 td=$&rearm
end
meas tran triggered when v(read_trig_hv)=$&half_vdd rise=1 td=$&arm_fall_at
if triggered > arm_fall_at
  meas tran opened when v(gate)=$&half_vdd rise=1 td=$&triggered
end
if rearm < now or enabled < rearm or triggered < arm_fall_at
  echo "Error: RESET_N, the monostable's enable or READ_TRIG did not switch after the gate"
  let failed = 1
end
if failed = 0
  let holdoff_ns = (enabled - rearm) * 1e9
  let margin_ns = (triggered - enabled) * 1e9
  let pedestal_gate = (opened gt triggered) * (opened lt trig_fall + read_trig_fall_ramp)
  echo "holdoff_ns = $&holdoff_ns"
  echo "trigger_margin_ns = $&margin_ns"
  echo "pedestal_gate = $&pedestal_gate"
end
.endc
.end
