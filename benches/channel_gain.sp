Apugate channel gain with self-gating, strobe coincidence and hold into 15 pF
.param vdd=3.3 vddd=1.2 threshold=7m
.include channel_bench.spice

* EVENTS
* After the first track of the hold, a first 2 pC, then 10 pC, 2 pC after it, 2 pC strobed late at 1.5 us, and 2 pC strobed early at 0.1 us.
* Last, 10 pC with no strobe and 2 pC 2.04 us after it, as its gate ends and before the integrator is
* reset. The second hit must not open a gate, so its strobe finds none and HIT stays low.
xfirst anode pmt_pulse charge=2p start=1.6u
xlarge anode pmt_pulse charge=10p start=5.6u
xafter anode pmt_pulse charge=2p start=9.6u
xlate anode pmt_pulse charge=2p start=13.6u
xearly anode pmt_pulse charge=2p start=17.6u
xunstrobed anode pmt_pulse charge=10p start=21.6u
xsecond anode pmt_pulse charge=2p start=23.64u

vclk clk_source 0 pulse(0 {vddd} 5n 1n 1n 11.5n 25n)
vstrobe strobe_source 0 pwl(0 0 2.6u 0 2.601u {vddd} 2.65u {vddd} 2.651u 0
+ 6.6u 0 6.601u {vddd} 6.65u {vddd} 6.651u 0
+ 10.6u 0 10.601u {vddd} 10.65u {vddd} 10.651u 0
+ 15.1u 0 15.101u {vddd} 15.15u {vddd} 15.151u 0
+ 17.7u 0 17.701u {vddd} 17.75u {vddd} 17.751u 0
+ 24.64u 0 24.641u {vddd} 24.69u {vddd} 24.691u 0)
vclear clear_source 0 pwl(0 0 4u 0 4.001u {vddd} 4.1u {vddd} 4.101u 0
+ 8u 0 8.001u {vddd} 8.1u {vddd} 8.101u 0
+ 12u 0 12.001u {vddd} 12.1u {vddd} 12.101u 0
+ 16.1u 0 16.101u {vddd} 16.2u {vddd} 16.201u 0
+ 19.1u 0 19.101u {vddd} 19.2u {vddd} 19.201u 0)
vread read_source 0 0

.save v(OUT) v(HIT) v(IN) v(xchannel.xcore.gate) v(xchannel.xcore.int) v(xchannel.xcore.reset_n) v(xchannel.sample) v(xchannel.keep)
.tran 2n 26.1u

* HELD VALUES
* Each is read just before its CLEAR, and also where HIT rises.
.meas tran held_first find v(OUT) at=3.99u
.meas tran held_large find v(OUT) at=7.99u
.meas tran held_after find v(OUT) at=11.99u
.meas tran held_late find v(OUT) at=16.09u
.meas tran held_early find v(OUT) at=19.09u
.meas tran hit_first find v(OUT) when v(HIT)=0.5 rise=1
.meas tran hit_large find v(OUT) when v(HIT)=0.5 rise=2
.meas tran second_hit_max max v(HIT) from=24.6u to=26.1u

* FIGURES
.meas tran gain_mv_pc param='(held_large - held_first) / 8 * 1000'
.meas tran after_large_mv param='(held_after - held_first) * 1000'
.meas tran late_strobe_mv param='(held_late - held_first) * 1000'
.meas tran early_strobe_mv param='(held_early - held_first) * 1000'
.meas tran hit_settle_mv param='max(abs(hit_first - held_first), abs(hit_large - held_large)) * 1000'
.meas tran second_hit_flag param='second_hit_max > 0.5 ? 1 : 0'
.end
