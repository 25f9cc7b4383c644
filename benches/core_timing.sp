Apugate core delay from threshold crossing to gate open, comparator and monostable alone
.param vdd=3.3 threshold=7m photoelectrons=1
.csparam half_vdd={vdd/2}
.include board.spice

* SUPPLIES AND REFERENCES
vvdd vdd_board 0 {vdd}
rvdd vdd_board VDD 0.5
vvcm vcm_board 0 1.2
rvcm vcm_board VCM 10
cvcm VCM 0 100n
vvth vth_board 0 {1.2 - threshold}
rvth vth_board VTH 10
cvth VTH 0 100n
rmono RMONO 0 100k
cpin RMONO 0 5p

* INPUT NETWORK
* The divider returns IN to VCM through R1 and R2 in parallel, since the integrator in reset holds SUM
* at VCM. The core is judged alone, so the bench stands in for the divider with 10 kOhm.
xevent anode pmt_pulse charge={photoelectrons*0.2p} start=20n
xboard anode IN board
rdivider IN VCM 10k

* CORE
* The bias block sinks 10 uA from each IBIAS diode. The channel's timing bench runs the same core with
* the bias block itself over its spread. The gate reference sends the monostable its discharge current,
* and its two spare outputs run to VSS.
ibias_cmp VDD IB_CMP 10u
ibias_mono VDD IB_MONO 10u
ibias_ref VDD IB_REF 10u
xreference VDD 0 IB_REF RMONO IDIS 0 0 gate_reference
xcomparator VDD 0 IB_CMP VTH IN TRIG CMP comparator
xmonostable VDD 0 IB_MONO CMP IDIS ARM KEEP GATE RESET_N monostable
vtrig TRIG 0 0
varm ARM 0 0
vkeep KEEP 0 0

* LOADS
* The wires of the channel and the gates that GATE and RESET_N drive there: the level shifter's input
* and the integrator's reset switch with its inverter.
ccmp CMP 0 20f
cidis IDIS 0 30f
cgate GATE 0 45f
creset RESET_N 0 60f
cin IN 0 30f

* The latch is bistable, so the operating point may find it set. It starts reset, as from a supply ramp.
.ic v(xmonostable.q)=0

.save v(IN) v(VTH) v(GATE)
.control
set onset_pulses = ( xevent )
let delays = vector(2)
let index = 0
foreach count 1 100
  alterparam photoelectrons = $count
  reset
  * The pulse's vertices, 0.25 ns apart, set the step over the onset, where the delay is measured.
  tran 0.5n 150n
  source $ROOT/benches/onset_check.spice
  let crossing = -1
  let opening = -1
  meas tran crossing when v(IN)=v(VTH) fall=1
  meas tran opening when v(GATE)=$&half_vdd rise=1
  if crossing < 0 or opening < crossing
    echo "Error: no gate opened at $count photoelectrons"
  end
  let delays[index] = opening - crossing
  let index = index + 1
end
let delay_ns = delays[0] * 1e9
let delay_100pe_ns = delays[1] * 1e9
echo "delay_1pe_ns = $&delay_ns"
echo "delay_100pe_ns = $&delay_100pe_ns"
.endc
.end
