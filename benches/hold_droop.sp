Apugate hold droop over 100 us at 2.2 V and at 1.2 V, with the clock stopped while holding
.param vdd=3.3 vddd=1.2 threshold=7m
.include channel_bench.spice

* EVENTS
* 20 pC is held from 2.9 us, then cleared, and 0.2 pC is held from 115.8 us.
xhigh anode pmt_pulse charge=20p start=1.6u
xlow anode pmt_pulse charge=0.2p start=114.5u

* CLOCK
* The clock runs only until SAMPLE and KEEP have fallen and again for the second event, so the holds
* take long time steps. Its edges last about 1 ns, and it stops and starts while low.
bclk clk_source 0 v=vddd * ((time < 3u) || (time > 113u && time < 116u)) * max(0, min(1, 0.5 - 5 * cos(2 * pi * 40e6 * time)))
vstrobe strobe_source 0 pwl(0 0 2.6u 0 2.601u {vddd} 2.65u {vddd} 2.651u 0 115.5u 0 115.501u {vddd} 115.55u {vddd} 115.551u 0)
vclear clear_source 0 pwl(0 0 113.5u 0 113.501u {vddd} 113.6u {vddd} 113.601u 0)
vread read_source 0 0

.save v(OUT) v(xchannel.sample)
.tran 10n 226u

* DROOP
.meas tran high_start find v(OUT) at=13u
.meas tran high_end find v(OUT) at=113u
.meas tran low_start find v(OUT) at=126u
.meas tran low_end find v(OUT) at=226u
.meas tran droop_high_uv_us param='abs(high_end - high_start) / 100 * 1e6'
.meas tran droop_low_uv_us param='abs(low_end - low_start) / 100 * 1e6'
.meas tran droop_uv_us param='max(droop_high_uv_us, droop_low_uv_us)'
.end
