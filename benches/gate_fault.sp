Apugate gate length with RMONO open and with RMONO shorted to VSS
.param vdd=3.3 pin=1e15
.csparam half_vdd={vdd/2}

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
xbias VDD 0 ib_cmp IB_MONO ib_int ib_sh IB_REF bias
rcmp ib_cmp 0 10k
rint ib_int 0 10k
rsh ib_sh 0 10k

* REFERENCE
xreference VDD 0 IB_REF RMONO IDIS 0 0 gate_reference
cwire_idis IDIS 0 30f

vcmp cmp_source 0 pwl(0 0 200n 0 201n {vdd} 250n {vdd} 251n 0)
rcmp_source cmp_source CMP 1k
varm ARM 0 0
vkeep KEEP 0 0
xmonostable VDD 0 IB_MONO CMP IDIS ARM KEEP GATE RESET_N monostable
cgate GATE 0 50f
creset RESET_N 0 50f

* The pin open (1 POhm) or shorted (1 Ohm), with its pad and board trace.
rmono RMONO 0 {pin}
cpin RMONO 0 5p

.ic v(xmonostable.q)=0

.save v(GATE)
.control
* OPEN
* Only the monostable's floor current discharges C2, so the gate lasts about 200 us.
alterparam pin = 1e15
reset
tran 10n 400u 0 50n
let opening = -1
let closing = -1
meas tran opening when v(GATE)=$&half_vdd rise=1
meas tran closing when v(GATE)=$&half_vdd fall=1
if opening < 200n or closing < opening
  echo "Error: with RMONO open the gate did not open on the edge, or did not close within 400 us"
end
let open_gate_us = (closing - opening) * 1e6
echo "open_gate_us = $&open_gate_us"

* SHORTED
alterparam pin = 1
reset
tran 1n 2u
let opening = -1
let closing = -1
meas tran opening when v(GATE)=$&half_vdd rise=1
meas tran closing when v(GATE)=$&half_vdd fall=1
if opening < 200n or closing < opening
  echo "Error: with RMONO shorted the gate did not open on the edge, or did not close within 2 us"
end
let short_gate_ns = (closing - opening) * 1e9
echo "short_gate_ns = $&short_gate_ns"
.endc
.end
