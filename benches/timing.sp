Apugate delay from threshold crossing to gate open, and its walk from 1 to 100 photoelectrons
.param vdd=3.3 vddd=1.2 threshold=7m photoelectrons=1
.csparam half_vdd={vdd/2}
.include core_bench.spice

vvth vth_board 0 {1.2 - threshold}
xevent anode pmt_pulse charge={photoelectrons*0.2p} start=20n

.save v(IN) v(VTH) v(xcore.gate)
.control
let level_wave = 0 * vector(4)
let level_wave[1] = logic_high
let level_wave[2] = 1
let level_wave[3] = logic_high
set onset_pulses = ( xevent )
let delays = vector(5)
let index = 0
foreach count 1 3 10 30 100
  alterparam photoelectrons = $count
  reset
  * SAMPLE HIGH
  * The hold tracks, so that the operating point finds a defined hold node. Holding, its DC level would
  * rest on switch leakage alone, and the operating point at -20 C failed. KEEP and ARM stay low on their
  * scheduled levels. reset rebuilds the circuit and drops an alter, so SAMPLE is set after each.
  alter @i.xsample.ilevel[pwl] = level_wave
  * The pulse's vertices, 0.25 ns apart, set the step over the onset, where the delay is measured.
  tran 0.5n 150n
  source $ROOT/benches/onset_check.spice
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
