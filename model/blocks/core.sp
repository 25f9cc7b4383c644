Apugate core delays and gate length over the photoelectron range, for the channel model
.param threshold=7m photoelectrons=1
.csparam half_vdd={vdd/2}
.include $ROOT/benches/core_bench.spice

vvth vth_board 0 {1.2 - threshold}
xevent anode pmt_pulse charge={photoelectrons*0.2p} start=20n

* SEQUENCER OUTPUTS
vkeep keep_source 0 0
vsample sample_source 0 0
varm arm_source 0 0
vread read_source 0 0

.save v(IN) v(VTH) v(xcore.gate) v(xcore.reset_n)
.control
* DELAYS
* RESET_N rises as GATE does, and opens the integrator's reset switch.
foreach count 1 3 10 30 100
  alterparam photoelectrons = $count
  reset
  tran 0.05n 150n
  let crossing = -1
  let gate_rise = -1
  let reset_rise = -1
  meas tran crossing when v(IN)=v(VTH) fall=1
  meas tran gate_rise when v(xcore.gate)=$&half_vdd rise=1
  meas tran reset_rise when v(xcore.reset_n)=$&half_vdd rise=1
  if crossing < 0 or gate_rise < crossing or reset_rise < crossing
    echo "Error: no gate opened at $count photoelectrons"
  end
  echo "crossing_s_$count = $&crossing"
  echo "gate_rise_s_$count = $&gate_rise"
  echo "reset_rise_s_$count = $&reset_rise"
end

* GATE LENGTH
* The gate lasts 1.7 to 2.5 us, so a 3 us run with coarser steps holds it whole.
alterparam photoelectrons = 10
reset
tran 1n 3u
let opening = -1
let closing = -1
meas tran opening when v(xcore.gate)=$&half_vdd rise=1
meas tran closing when v(xcore.gate)=$&half_vdd fall=1
if opening < 0 or closing < opening
  echo "Error: the gate of a 10 photoelectron event did not open and close within 3 us"
end
echo "gate_open_s = $&opening"
echo "gate_close_s = $&closing"
.endc
.end
