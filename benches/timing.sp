Apugate delay from threshold crossing to gate open, and its walk from 1 to 100 photoelectrons
.param vdd=3.3 vddd=1.2 threshold=7m photoelectrons=1
.csparam half_vdd={vdd/2}
.include core_bench.spice

vvth vth_board 0 {1.2 - threshold}
xevent anode pmt_pulse charge={photoelectrons*0.2p} start=20n
vkeep keep_source 0 0
* The hold tracks, so that the operating point finds a defined hold node. Holding, its DC level would
* rest on switch leakage alone, and some mismatch samples then gave no operating point.
vsample sample_source 0 {vddd}
varm arm_source 0 0
vread read_source 0 0

.save v(IN) v(VTH) v(xcore.gate)
.control
let delays = vector(5)
let index = 0
foreach count 1 3 10 30 100
  alterparam photoelectrons = $count
  reset
  * The pulse's vertices, 0.25 ns apart, set the step over the onset, where the delay is measured.
  tran 0.5n 150n
  let crossing = -1
  let opening = -1
  meas tran crossing when v(IN)=v(VTH) fall=1
  meas tran opening when v(xcore.gate)=$&half_vdd rise=1
  if crossing < 0 or opening < crossing
    echo "Error: no gate opened at $count photoelectrons"
  end
  let delays[index] = opening - crossing
  let index = index + 1
end
let delay_ns = delays[0] * 1e9
let walk_ns = (vecmax(delays) - vecmin(delays)) * 1e9
echo "delay_1pe_ns = $&delay_ns"
echo "walk_ns = $&walk_ns"
.endc
.end
