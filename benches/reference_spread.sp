Apugate gate reference output currents and their spread, the block alone
.param vdd=3.3

* SUPPLY AND BIAS
* The bias block sinks 10 uA from the IBIAS diode.
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
ibias VDD IBIAS 10u

* REFERENCE
* Each output sinks into a source at the 1.0 V of a monostable's input diode at typical.
xreference VDD 0 IBIAS RMONO IDIS_A IDIS_B IDIS_C gate_reference
vload_a IDIS_A 0 1.0
vload_b IDIS_B 0 1.0
vload_c IDIS_C 0 1.0

* The external gate resistor, with the pad, bond wire and board trace on the pin.
rmono RMONO 0 100k
cpin RMONO 0 5p

.control
op
let current_a = i(vload_a) * 1e6
let current_b = i(vload_b) * 1e6
let current_c = i(vload_c) * 1e6
let mean = (current_a + current_b + current_c) / 3
* Each output carries a quarter of the RMONO current, VDD/3 over 100 kOhm.
let expected = $&vdd / 3 / 100e3 / 4 * 1e6
if mean < 0.8 * expected or mean > 1.2 * expected
  echo "Error: the outputs carry $&mean uA on average, where about $&expected uA is expected"
end
let spread_pct = 100 * (current_a - mean) / mean
let spread_b_pct = 100 * (current_b - mean) / mean
let spread_c_pct = 100 * (current_c - mean) / mean
echo "idis_a_ua = $&current_a"
echo "idis_b_ua = $&current_b"
echo "idis_c_ua = $&current_c"
echo "spread_pct = $&spread_pct"
echo "spread_b_pct = $&spread_b_pct"
echo "spread_c_pct = $&spread_c_pct"
.endc
.end
