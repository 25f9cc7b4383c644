Apugate channel charge gain for the model: a 2 pC and a 10 pC event, strobed as in channel_gain
.param threshold=7m
.include channel_bench.spice

* EVENTS
* After the first track of the hold, 2 pC at 1.6 us and 10 pC at 5.1 us, each strobed 1.0 us after the
* hit and cleared 2.0 us after it.
xfirst anode pmt_pulse charge=2p start=1.6u
xlarge anode pmt_pulse charge=10p start=5.1u

vclk clk_source 0 pulse(0 {vddd} 5n 1n 1n 11.5n 25n)
vstrobe strobe_source 0 pwl(0 0 2.6u 0 2.601u {vddd} 2.65u {vddd} 2.651u 0
+ 6.1u 0 6.101u {vddd} 6.15u {vddd} 6.151u 0)
vclear clear_source 0 pwl(0 0 3.6u 0 3.601u {vddd} 3.7u {vddd} 3.701u 0)
vread read_source 0 0

.save v(OUT) v(HIT)
.control
tran 2n 7.1u

* ONSETS
set onset_pulses = ( xfirst xlarge )
source $ROOT/benches/onset_check.spice

* HELD VALUES
* meas keeps seven digits, so the second held value is read on OUT less the first.
let held_first = -1
let hit_first = -1
let hit_large = -1
meas tran held_first find v(OUT) at=3.59u
meas tran hit_first find v(HIT) at=3.59u
meas tran hit_large find v(HIT) at=7.09u
if held_first < 0 or hit_first < -0.1 or hit_large < -0.1
  echo "Error: a held value or HIT could not be read"
end
let residual = v(OUT) - held_first
let large_change = 1000
meas tran large_change find residual at=7.09u
if large_change > 100
  echo "Error: the second held value could not be read"
end

* FIGURES
let held_large = held_first + large_change
let hits = (hit_first gt 0.5) + (hit_large gt 0.5)
let gain_mv_pc = large_change / 8 * 1000
echo "held_large = $&held_large"
echo "hits = $&hits"
echo "gain_mv_pc = $&gain_mv_pc"
.endc
.end
