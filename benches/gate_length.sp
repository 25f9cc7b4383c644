Apugate gate length and re-arm hold-off from the monostable fed by the gate reference, with their mismatch
.param vdd=3.3
.csparam half_vdd={vdd/2}

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
xbias VDD 0 ib_cmp IB_MONO ib_int ib_sh IB_REF bias
rcmp ib_cmp 0 10k
rint ib_int 0 10k
rsh ib_sh 0 10k

* REFERENCE
* As in the channel, the monostable takes one output and the two spares run to VSS.
xreference VDD 0 IB_REF RMONO IDIS 0 0 gate_reference
cwire_idis IDIS 0 30f

* The comparator's output stage drives CMP with about 1 kOhm for as long as a small pulse stays past
* the threshold.
vcmp cmp_source 0 pwl(0 0 200n 0 201n {vdd} 250n {vdd} 251n 0)
rcmp_source cmp_source CMP 1k
varm ARM 0 0
vkeep KEEP 0 0
xmonostable VDD 0 IB_MONO CMP IDIS ARM KEEP GATE RESET_N monostable
cgate GATE 0 50f
creset RESET_N 0 50f

* The external gate resistor, with the pad, bond wire and board trace on the pin.
rmono RMONO 0 100k
cpin RMONO 0 5p

* The latch is bistable, so the operating point may find it set. It starts reset, as from a supply ramp.
.ic v(xmonostable.q)=0

.save v(GATE) v(RESET_N) v(xmonostable.en)
.control
tran 4n 4u
let opening = -1
let closing = -1
meas tran opening when v(GATE)=$&half_vdd rise=1
meas tran closing when v(GATE)=$&half_vdd fall=1
if opening < 200n or closing < opening
  echo "Error: the gate did not open on the edge, or did not close"
end
let gate_us = (closing - opening) * 1e6
echo "gate_us = $&gate_us"

* The latch takes comparator edges again once its enable rises after RESET_N falls.
let rearm = -1
let enabled = -1
meas tran rearm when v(RESET_N)=$&half_vdd fall=1
meas tran enabled when v(xmonostable.en)=$&half_vdd rise=1 td=$&rearm
if rearm < opening or enabled < rearm
  echo "Error: the monostable did not re-arm after the gate"
end
let holdoff_ns = (enabled - rearm) * 1e9
echo "holdoff_ns = $&holdoff_ns"
.endc
.end
