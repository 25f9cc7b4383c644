Apugate linearity over seven charges from 0.2 to 20 pC
.param vdd=3.3 vddd=1.2 threshold=7m
.include channel_bench.spice

* EVENTS
* After the first track of the hold, one event every 3.5 us, each strobed 1.0 us after it and cleared 1.7 us after it. The spacing covers the
* longest gate, ARM and the monostable's hold-off, so each event is taken whole.
xq1 anode pmt_pulse charge=0.2p start=1.6u
xq2 anode pmt_pulse charge=0.5p start=5.1u
xq3 anode pmt_pulse charge=1p start=8.6u
xq4 anode pmt_pulse charge=2p start=12.1u
xq5 anode pmt_pulse charge=5p start=15.6u
xq6 anode pmt_pulse charge=10p start=19.1u
xq7 anode pmt_pulse charge=20p start=22.6u

vclk clk_source 0 pulse(0 {vddd} 5n 1n 1n 11.5n 25n)
vstrobe strobe_source 0 pulse(0 {vddd} 2.6u 1n 1n 50n 3.5u)
vclear clear_source 0 pulse(0 {vddd} 3.3u 1n 1n 100n 3.5u)
vread read_source 0 0

.save v(OUT) v(HIT)
.control
tran 2n 26.1u
let held = vector(7)
let index = 0
foreach start 1.6u 5.1u 8.6u 12.1u 15.6u 19.1u 22.6u
  let value = -1
  let hits = -1
  let reading = $start + 1.69u
  meas tran value find v(OUT) at=$&reading
  meas tran hits find v(HIT) at=$&reading
  if hits < 0.5
    echo "Error: HIT is low when the event at $start is read"
  end
  let held[index] = value
  let index = index + 1
end
setplot new
compose charge values 0.2e-12 0.5e-12 1e-12 2e-12 5e-12 10e-12 20e-12
let held = tran1.held
setscale charge
wrdata inl_points.txt held
.endc
.end
