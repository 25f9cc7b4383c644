Apugate integrator feedback capacitance and reset switch, for the channel model

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
xbias VDD 0 ib_cmp ib_mono IB_INT IB_SH VDD bias
rcmp ib_cmp 0 10k
rmono ib_mono 0 10k
vreference vcm_source 0 1.2
rreference vcm_source VCM 10
creference VCM 0 100n

* INTEGRATOR
* The reset opens at 1 us, once the follower has settled, and from 1.5 us the bench draws 10 pC out of
* SUM, which steps INT over the full scale from 1.2 V to 2.2 V.
vreset reset_source 0 pwl(0 0 1u 0 1.002u {vdd})
rreset reset_source RESET_N 100
xintegrator VDD 0 IB_INT VCM SUM RESET_N INT integrator
icharge SUM 0 pwl(0 0 1.5u 0 1.51u 100u 1.6u 100u 1.61u 0)
itest 0 SUM dc 0

* HOLD LOAD
vsample sample_source 0 0
rsample sample_source SAMPLE 100
xhold VDD 0 IB_SH INT SAMPLE OUT sample_hold
cload OUT 0 15p

.save v(INT) v(SUM)
.control
set numdgt=10

* RESET SWITCH
* The operating point is in reset, so a test current of either sign into SUM flows through the switch
* alone, and the difference of the two drops cancels the amplifier's offset.
dc itest -1u 1u 2u
let drop = v(SUM) - v(INT)
let reset_test_current_a = 1u
let reset_drop_negative_v = drop[0]
let reset_drop_positive_v = drop[1]
print reset_test_current_a reset_drop_negative_v reset_drop_positive_v

* FEEDBACK CAPACITANCE
tran 1n 2u
let before = -1
let after = -1
meas tran before find v(INT) at=1.49u
meas tran after find v(INT) at=1.9u
let charge_drawn_c = 10p
let charge_int_before_v = before
let charge_int_after_v = after
print charge_drawn_c charge_int_before_v charge_int_after_v
.endc
.end
