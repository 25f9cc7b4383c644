Apugate integrator open-loop gain and unity-gain frequency in the integrating state, for the channel model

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
* The AC is injected in series with the amplifier's VCM pin only, and the gain is read from its own
* error voltage.
vinject VCM_PIN VCM dc 0 ac 1
vreset reset_source 0 {vdd}
rreset reset_source RESET_N 100
xintegrator VDD 0 IB_INT VCM_PIN SUM RESET_N INT integrator

* DC LOOP
* The open integrator has no DC feedback. 100 MOhm and 10 F close it from INT back to SUM, 0.5 V lower,
* so INT sits at 1.7 V. At the frequencies read, the capacitor holds SUM at AC ground, so INT drives Cf
* as its load and the pair sees the injected voltage as a difference, which common mode does not disturb.
rdc INT pole 100meg
cpole pole 0 10
vshift pole SUM 0.5

* HOLD LOAD
vsample sample_source 0 0
rsample sample_source SAMPLE 100
xhold VDD 0 IB_SH INT SAMPLE OUT sample_hold
cload OUT 0 15p

.save v(INT) v(SUM) v(VCM_PIN)
.control
set numdgt=10
op
let gain_int_op_v = v(INT)
print gain_int_op_v

ac dec 20 1 1e9
let gain = mag(v(INT) / (v(VCM_PIN) - v(SUM)))
let gain_1hz = -1
let gain_10hz = -1
let gain_100_hz = -1
let unity_hz = -1
meas ac gain_1hz find gain at=1
meas ac gain_10hz find gain at=10
meas ac gain_100_hz when gain=100 fall=1
meas ac unity_hz when gain=1 fall=1
let gain_at_1hz = gain_1hz
let gain_at_10hz = gain_10hz
let gain_of_100_hz = gain_100_hz
let gain_of_1_hz = unity_hz
print gain_at_1hz gain_at_10hz gain_of_100_hz gain_of_1_hz
.endc
.end
