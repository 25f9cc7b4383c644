Apugate quiescent power from both supplies, idle and armed
.param vdd=3.3 vddd=1.2 threshold=7m
.include channel_bench.spice

vclk clk_source 0 pulse(0 {vddd} 5n 1n 1n 11.5n 25n)
vstrobe strobe_source 0 0
vclear clear_source 0 0
vread read_source 0 0

.save i(vvdd) i(vvddd)
.tran 5n 5u
.meas tran vdd_current avg i(vvdd) from=3u to=5u
.meas tran vddd_current avg i(vvddd) from=3u to=5u
.meas tran power_mw param='-(vdd * vdd_current + vddd * vddd_current) * 1000'
.end
