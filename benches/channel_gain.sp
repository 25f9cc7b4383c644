Apugate channel gain with self-gating, strobe coincidence and hold into 15 pF
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam half_vdd={vdd/2} half_vddd={vddd/2} vddd_level={vddd}
.include channel_bench.spice
.include ../spice/sequencer_timing.spice

* EVENTS
* After the first track of the hold, one event every 3.5 us: a first 2 pC, then 10 pC, 2 pC after it,
* 2 pC strobed late at 1.5 us, and 2 pC strobed early at 0.1 us.
* Last, 10 pC with no strobe and a second hit of 2 pC about 20 ns after its gate ends, before the
* integrator is reset. The second hit must not open a gate, so its strobe finds none and no event is
* flagged.
* A pedestal is asked for while that unstrobed gate is open, and is served once the channel has re-armed.
xfirst anode pmt_pulse charge=2p start=1.6u
xlarge anode pmt_pulse charge=10p start=5.1u
xafter anode pmt_pulse charge=2p start=8.6u
xlate anode pmt_pulse charge=2p start=12.1u
xearly anode pmt_pulse charge=2p start=15.6u
xunstrobed anode pmt_pulse charge=10p start=19.1u
* The second hit and its strobe are placed once the gate's fall is known. xshape starts past the run's
* end and gives the hit its vertices.
xshape anode pmt_pulse charge=2p start=100u
xsecond anode placed_pulse

* PLACED PULSE
* A PWL voltage source asks for a time point at its next vertex only once the run has passed the one it
* last asked for, so a PWL that alter moves keeps its vertices only where the source has asked for a
* point before the first of them. Until it is placed, this one repeats from 5 ns and asks for a point at
* each corner of the clock, where the clock has its points anyway.
.subckt placed_pulse ANODE
vshape shape 0 pwl(0 0 5n 0 6n 0 17.5n 0 18.5n 0 30n 0) r=5n
gpulse ANODE 0 shape 0 1
.ends placed_pulse

vclk clk_source 0 pulse(0 {vddd} 5n 1n 1n 11.5n 25n)
vstrobe strobe_source strobe_second pwl(0 0 2.6u 0 2.601u {vddd} 2.65u {vddd} 2.651u 0
+ 6.1u 0 6.101u {vddd} 6.15u {vddd} 6.151u 0
+ 9.6u 0 9.601u {vddd} 9.65u {vddd} 9.651u 0
+ 13.6u 0 13.601u {vddd} 13.65u {vddd} 13.651u 0
+ 15.7u 0 15.701u {vddd} 15.75u {vddd} 15.751u 0)
vstrobe_second strobe_second 0 pwl(100u 0 100.001u {vddd} 100.05u {vddd} 100.051u 0)
vclear clear_source 0 pwl(0 0 3.6u 0 3.601u {vddd} 3.7u {vddd} 3.701u 0
+ 7.1u 0 7.101u {vddd} 7.2u {vddd} 7.201u 0
+ 10.6u 0 10.601u {vddd} 10.7u {vddd} 10.701u 0
+ 14.6u 0 14.601u {vddd} 14.7u {vddd} 14.701u 0
+ 17.1u 0 17.101u {vddd} 17.2u {vddd} 17.201u 0)
vread read_source 0 pwl(0 0 20.5u 0 20.501u {vddd} 20.6u {vddd} 20.601u 0)

.save v(OUT) v(HIT) v(PEDESTAL) v(IN) v(VTH) v(xchannel.xcore.gate) v(xchannel.xcore.reset_n)
+ v(xchannel.gate_n) v(xchannel.arm)

* ngspice cuts trtol to 1 where XSPICE devices sit. With the PMT pulse's onset resolved by its vertices,
* trtol 7 holds every value within 0.1 mV of trtol 1 at the three corners, in 10 to 20% less time.
.option xtrtol=7

.control
* UNSTROBED GATE
* The gate of the 19.1 us event lasts at least 1.7 us, so it is open at 20.5 us, and the run pauses
* once it has fallen.
stop when time > 20.5u when v(xchannel.xcore.gate) < $&half_vdd
tran 2n 30u
let gate_fall = -1
meas tran gate_fall when v(xchannel.xcore.gate)=$&half_vdd fall=1 td=20.5u
if gate_fall < 20.5u
  echo "Error: the unstrobed gate did not close"
end

* SECOND HIT
* The hit starts about 20 ns after the fall, midway between two points of the 0.25 ns grid on which the
* clock's corners lie, so that its vertices keep 0.125 ns from the corners. A vertex that comes within
* ngspice's least spacing of another breakpoint without coinciding with it is merged with it and is then
* not a time point. The hit comes after the placed pulse's next request, which is at most 11.5 ns away.
* The moved PWL ends at 1 s, so it does not repeat within the run.
let second_at = (floor((gate_fall + 20n) / 0.25n) + 0.5) * 0.25n
let now = time[length(time) - 1]
if second_at < now + 12n
  echo "Error: the run paused too late to place the second hit"
end
let vertices = @v.xshape.vshape[pwl]
let count = length(vertices) / 2
let moved = 0 * vector(2 * count + 2)
let shift = second_at - vertices[2]
let k = 1
while k < count
  let moved[2 * k] = vertices[2 * k] + shift
  let moved[2 * k + 1] = vertices[2 * k + 1]
  let k = k + 1
end
let moved[2 * count] = 1
alter @v.xsecond.vshape[pwl] = moved

* The strobe 0.5 us after the second hit would find a gate that the hit had opened, and it comes before
* the re-arm that serves the pedestal.
let strobe_at = second_at + 0.5u
let strobe_edges = vector(8)
let strobe_edges[0] = strobe_at
let strobe_edges[1] = 0
let strobe_edges[2] = strobe_at + 1n
let strobe_edges[3] = $&vddd_level
let strobe_edges[4] = strobe_at + 50n
let strobe_edges[5] = $&vddd_level
let strobe_edges[6] = strobe_at + 51n
let strobe_edges[7] = 0
alter @vstrobe_second[pwl] = strobe_edges

* The pedestal is served about 2.5 us after the gate's fall.
let finish = gate_fall + 3u
delete all
stop when time > $&finish
resume

* HELD VALUES
* Each is read just before its CLEAR, and also where HIT rises. meas keeps seven digits, so each value
* after the first is read on OUT less the first held value.
let held_first = -1
meas tran held_first find v(OUT) at=3.59u
if held_first < 0
  echo "Error: the first held value could not be read"
end
let residual = v(OUT) - held_first
let large_change = 1000
let after_change = 1000
let late_change = 1000
let early_change = 1000
let hit_first_change = 1000
let hit_large_change = 1000
meas tran large_change find residual at=7.09u
meas tran after_change find residual at=10.59u
meas tran late_change find residual at=14.59u
meas tran early_change find residual at=17.09u
meas tran hit_first_change find residual when v(HIT)=0.5 rise=1
meas tran hit_large_change find residual when v(HIT)=0.5 rise=2
if large_change > 100 or after_change > 100 or late_change > 100 or early_change > 100
  echo "Error: a held value could not be read"
end
if hit_first_change > 100 or hit_large_change > 100
  echo "Error: HIT did not rise after the first two events"
end

* SECOND HIT AND PEDESTAL
* The second hit must cross the threshold while RESET_N is still high from the unstrobed gate.
let crossing = -1
let reset_level = -1
meas tran crossing when v(IN)=v(VTH) fall=1 td=$&second_at
if crossing < second_at
  echo "Error: the second hit did not cross the threshold"
end
meas tran reset_level find v(xchannel.xcore.reset_n) at=crossing
if reset_level < half_vdd
  echo "Error: RESET_N was low when the second hit crossed the threshold"
end
let reading = finish - 10n
let unflagged = v(HIT) * (1 - v(PEDESTAL) / $&vddd_level)
let second_hit_max = -1
let pedestal_hit = -1
let pedestal_mark = -1
let pedestal_v = -1
meas tran second_hit_max max unflagged from=$&second_at to=$&reading
meas tran pedestal_hit find v(HIT) at=reading
meas tran pedestal_mark find v(PEDESTAL) at=reading
meas tran pedestal_v find v(OUT) at=reading
if second_hit_max < -0.1 or pedestal_hit < -0.1 or pedestal_mark < -0.1 or pedestal_v < 0
  echo "Error: the second hit's flags or the pedestal could not be read"
end

* ONSETS
set onset_pulses = ( xfirst xlarge xafter xlate xearly xunstrobed xsecond )
source $ROOT/benches/onset_check.spice

* ARM AGAINST THE DRIVEN BENCHES' RULE
* The registers take GATE_N at the first clock edge after its fall plus its input delay, the synchronised
* gate rises at the next edge, and ARM at the one after. Each of the six gates' ARM is compared with that
* rule at the start of its ramp, and one that rose in another cycle fails the run.
let clock_first = 5.5n + clock_arrival
let arm_offsets = vector(6)
let index = 0
foreach event 1 2 3 4 5 6
  let gate_n_fall = -1
  let arm_crossing = -1
  meas tran gate_n_fall when v(xchannel.gate_n)=$&half_vddd fall=$event
  meas tran arm_crossing when v(xchannel.arm)=$&half_vddd rise=$event
  if gate_n_fall < 0 or arm_crossing < 0
    echo "Error: the fall of GATE_N or the rise of ARM of gate $event could not be read"
  end
  let open_edge = ceil((gate_n_fall + gate_n_fall_delay - clock_first) / 25n)
  let arm_rule = clock_first + (open_edge + 2) * 25n + arm_rise
  let arm_offsets[index] = arm_crossing - arm_rise_ramp / 2 - arm_rule
  if abs(arm_offsets[index]) > 12.5n
    echo "Error: ARM of gate $event rose in another cycle than the driven benches' rule gives"
  end
  let index = index + 1
end
let arm_offsets_ps = arm_offsets * 1e12
echo "ARM against the rule, ps:" $&arm_offsets_ps

* FIGURES
let held_large = held_first + large_change
let gain_mv_pc = large_change / 8 * 1000
let after_large_mv = after_change * 1000
let late_strobe_mv = late_change * 1000
let early_strobe_mv = early_change * 1000
let latency_spread_mv = (late_change - early_change) * 1000
let hit_settle_mv = max(abs(hit_first_change), abs(hit_large_change - large_change)) * 1000
let second_hit_flag = second_hit_max gt 0.5
let pedestal_served = (pedestal_hit gt 0.5) * (pedestal_mark gt 0.5)
let gate_fall_us = gate_fall * 1e6
let second_at_us = second_at * 1e6
let crossing_us = crossing * 1e6
let arm_rule_ps = vecmax(abs(arm_offsets)) * 1e12
echo "held_large = $&held_large"
echo "gate_fall_us = $&gate_fall_us"
echo "second_at_us = $&second_at_us"
echo "crossing_us = $&crossing_us"
echo "arm_rule_ps = $&arm_rule_ps"
echo "gain_mv_pc = $&gain_mv_pc"
echo "after_large_mv = $&after_large_mv"
echo "late_strobe_mv = $&late_strobe_mv"
echo "early_strobe_mv = $&early_strobe_mv"
echo "latency_spread_mv = $&latency_spread_mv"
echo "hit_settle_mv = $&hit_settle_mv"
echo "second_hit_flag = $&second_hit_flag"
echo "pedestal_served = $&pedestal_served"
.endc
.end
