Apugate gate length of three monostables on one gate reference, channel A against the mean of the three
.param vdd=3.3
.csparam half_vdd={vdd/2}

* SUPPLY AND BIAS
* Each channel has its own bias block, and channel A's feeds the reference. The outputs that feed no
* block here sink into 10 kOhm, and an IB_REF that feeds nothing is tied to VDD.
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
xbias_a VDD 0 ib_cmp_a IB_MONO_A ib_int_a ib_sh_a IB_REF bias
xbias_b VDD 0 ib_cmp_b IB_MONO_B ib_int_b ib_sh_b VDD bias
xbias_c VDD 0 ib_cmp_c IB_MONO_C ib_int_c ib_sh_c VDD bias
rcmp_a ib_cmp_a 0 10k
rint_a ib_int_a 0 10k
rsh_a ib_sh_a 0 10k
rcmp_b ib_cmp_b 0 10k
rint_b ib_int_b 0 10k
rsh_b ib_sh_b 0 10k
rcmp_c ib_cmp_c 0 10k
rint_c ib_int_c 0 10k
rsh_c ib_sh_c 0 10k

* REFERENCE
xreference VDD 0 IB_REF RMONO IDIS_A IDIS_B IDIS_C gate_reference
rmono RMONO 0 100k
cpin RMONO 0 5p
cwire_a IDIS_A 0 30f
cwire_b IDIS_B 0 30f
cwire_c IDIS_C 0 30f

* MONOSTABLES
* Each comparator's output stage drives its CMP with about 1 kOhm, all three at once.
vcmp cmp_source 0 pwl(0 0 200n 0 201n {vdd} 250n {vdd} 251n 0)
rcmp_source_a cmp_source CMP_A 1k
rcmp_source_b cmp_source CMP_B 1k
rcmp_source_c cmp_source CMP_C 1k
varm ARM 0 0
vkeep KEEP 0 0
xmonostable_a VDD 0 IB_MONO_A CMP_A IDIS_A ARM KEEP GATE_A RESET_N_A monostable
xmonostable_b VDD 0 IB_MONO_B CMP_B IDIS_B ARM KEEP GATE_B RESET_N_B monostable
xmonostable_c VDD 0 IB_MONO_C CMP_C IDIS_C ARM KEEP GATE_C RESET_N_C monostable
cgate_a GATE_A 0 50f
cgate_b GATE_B 0 50f
cgate_c GATE_C 0 50f
creset_a RESET_N_A 0 50f
creset_b RESET_N_B 0 50f
creset_c RESET_N_C 0 50f

* Each latch is bistable, so the operating point may find it set. It starts reset, as from a supply ramp.
.ic v(xmonostable_a.q)=0 v(xmonostable_b.q)=0 v(xmonostable_c.q)=0

.save v(GATE_A) v(GATE_B) v(GATE_C)
.control
tran 4n 4u
let lengths = vector(3)
let index = 0
foreach gate GATE_A GATE_B GATE_C
  let opening = -1
  let closing = -1
  meas tran opening when v($gate)=$&half_vdd rise=1
  meas tran closing when v($gate)=$&half_vdd fall=1
  if opening < 200n or closing < opening
    echo "Error: $gate did not open on the edge, or did not close"
  end
  let lengths[index] = closing - opening
  let index = index + 1
end
let mean = mean(lengths)
let gate_offset_pct = 100 * (lengths[0] - mean) / mean
let gate_a_us = lengths[0] * 1e6
let gate_b_us = lengths[1] * 1e6
let gate_c_us = lengths[2] * 1e6
echo "gate_a_us = $&gate_a_us"
echo "gate_b_us = $&gate_b_us"
echo "gate_c_us = $&gate_c_us"
echo "gate_offset_pct = $&gate_offset_pct"
.endc
.end
