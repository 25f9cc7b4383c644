Apugate channel at typical on 1, 10 and 100 photoelectron events
.param vdd=3.3 vddd=1.2 threshold=7m
.include channel_bench.spice

xone anode pmt_pulse charge=0.2p start=1.6u
xten anode pmt_pulse charge=2p start=5.1u
xhundred anode pmt_pulse charge=20p start=8.6u

vclk clk_source 0 pulse(0 {vddd} 5n 1n 1n 11.5n 25n)
vstrobe strobe_source 0 pulse(0 {vddd} 2.6u 1n 1n 50n 3.5u)
vclear clear_source 0 pulse(0 {vddd} 3.3u 1n 1n 100n 3.5u)
vread read_source 0 0

.save v(IN) v(OUT) v(HIT) v(xchannel.xcore.gate) v(xchannel.xcore.reset_n) v(xchannel.xcore.int) v(xchannel.sample)
.control
tran 2n 12u
let index = 0
foreach count 1 10 100
  let reading = 1.6u + 3.5u * index + 1.69u
  meas tran held find v(OUT) at=$&reading
  echo "held_$count = $&held V"
  let index = index + 1
end
meas tran in_lowest min v(IN) from=8.6u to=9u
echo "in_lowest_20pc = $&in_lowest V"
wrdata waveforms.txt v(IN) v(xchannel.xcore.gate) v(xchannel.xcore.reset_n) v(xchannel.sample) v(xchannel.xcore.int) v(OUT) v(HIT)
.endc
.end
