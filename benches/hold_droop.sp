Apugate hold droop over 100 us at 2.2 V and at 1.2 V, with the clock stopped while holding
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam half_vdd={vdd/2} half_vddd={vddd/2}
.include channel_bench.spice

* EVENTS
* 20 pC is held from 2.9 us, then cleared, and 0.2 pC is held from 115.8 us.
xhigh anode pmt_pulse charge=20p start=1.6u
xlow anode pmt_pulse charge=0.2p start=114.5u

* CLOCK
* The clock runs in two bursts, so the holds take long time steps. Each burst lasts until the event's gate
* and ARM have fallen at every corner, so the integrator is back in reset while the hold is measured, as
* in use. The gate ends 2.23 us after the event at slow_cold and ARM three cycles later. The first burst
* has 180 cycles, to 4.5 us, and the second 200 cycles, from 113 us to 118 us, and both end low.
vclk clk_source clk_second pulse(0 {vddd} 5n 1n 1n 11.5n 25n 180)
vclk_second clk_second 0 pulse(0 {vddd} 113.005u 1n 1n 11.5n 25n 200)
vstrobe strobe_source 0 pwl(0 0 2.6u 0 2.601u {vddd} 2.65u {vddd} 2.651u 0 115.5u 0 115.501u {vddd} 115.55u {vddd} 115.551u 0)
vclear clear_source 0 pwl(0 0 113.5u 0 113.501u {vddd} 113.6u {vddd} 113.601u 0)
vread read_source 0 0

.save v(OUT) v(HIT) v(xchannel.xcore.reset_n)
.control
tran 10n 226u

* ONSETS
set onset_pulses = ( xhigh xlow )
source $ROOT/benches/onset_check.spice

* STATE OF USE
* Each hold is measured with the integrator re-armed (RESET_N low) and the event flagged (HIT high).
let starts = vector(2)
let starts[0] = 13u
let starts[1] = 126u
foreach index 0 1
  let start = starts[$index]
  let reset_level = -1
  let hit_level = -1
  meas tran reset_level find v(xchannel.xcore.reset_n) at=start
  meas tran hit_level find v(HIT) at=start
  if reset_level < 0 or hit_level < -0.1
    echo "Error: RESET_N or HIT could not be read at the start of hold $index"
  end
  if reset_level > half_vdd
    echo "Error: RESET_N is high at the start of hold $index, so the integrator has not re-armed"
  end
  if hit_level < half_vddd
    echo "Error: HIT is low at the start of hold $index"
  end
end

* DROOP
* meas keeps seven digits, so the droop is read on OUT less its level at the start of each hold.
let high_level = -1
let low_level = -1
meas tran high_level find v(OUT) at=13u
meas tran low_level find v(OUT) at=126u
if high_level < 0 or low_level < 0
  echo "Error: a held level could not be read"
end
let high_residual = v(OUT) - high_level
let low_residual = v(OUT) - low_level
let high_start = 1000
let high_end = 1000
let low_start = 1000
let low_end = 1000
meas tran high_start find high_residual at=13u
meas tran high_end find high_residual at=113u
meas tran low_start find low_residual at=126u
meas tran low_end find low_residual at=226u
if high_start > 100 or high_end > 100 or low_start > 100 or low_end > 100
  echo "Error: a change of a held level could not be read"
end
let droop_high_uv_us = abs(high_end - high_start) / 100 * 1e6
let droop_low_uv_us = abs(low_end - low_start) / 100 * 1e6
let droop_uv_us = max(droop_high_uv_us, droop_low_uv_us)
echo "droop_high_uv_us = $&droop_high_uv_us"
echo "droop_low_uv_us = $&droop_low_uv_us"
echo "droop_uv_us = $&droop_uv_us"
.endc
.end
