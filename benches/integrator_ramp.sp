Apugate integrator ramp with the gate open and no charge
.param vdd=3.3

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
xbias VDD 0 ib_cmp ib_mono IB_INT IB_SH VDD bias
rcmp ib_cmp 0 10k
rmono ib_mono 0 10k

* BOARD
vreference vcm_source 0 1.2
rreference vcm_source VCM 10
creference VCM 0 100n
cnet ANODE 0 10p
rreturn ANODE 0 1meg
ccouple ANODE IN 100n
xdivider IN SUM VCM 0 divider

* The gate opens at 2 us, once the follower has settled in reset.
vreset reset_source 0 pwl(0 0 2u 0 2.002u {vdd})
rreset reset_source RESET_N 100
xintegrator VDD 0 IB_INT VCM SUM RESET_N INT integrator

* SAMPLING LOAD
vsample sample_source 0 {vdd}
rsample sample_source SAMPLE 100
xhold VDD 0 IB_SH INT SAMPLE OUT sample_hold
cload OUT 0 15p

.save v(INT) v(SUM) v(VCM) v(IN)
.control
tran 5n 3.6u
* The experiment's strobe comes 0.1 to 1.5 us after the gate opens.
meas tran early find v(INT) at=2.1u
meas tran late find v(INT) at=3.5u
meas tran sum_early find v(SUM) at=2.1u
meas tran reference find v(VCM) at=2.1u
let ramp_mv_us = (late - early) * 1e3 / 1.4
let offset_mv = (sum_early - reference) * 1e3
echo "ramp_mv_us = $&ramp_mv_us"
echo "sum_offset_mv = $&offset_mv"
.endc
.end
