Apugate sample-and-hold transfer, pedestal and droop, for the channel model

* SUPPLIES AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
vlogic vddd_source 0 {vddd}
rlogic vddd_source VDDD 0.5
xbias VDD 0 ib_cmp ib_mono ib_int IB_SH VDD bias
rcmp ib_cmp 0 10k
rmono ib_mono 0 10k
rint ib_int 0 10k

* INT
* The hold first keeps 2.2 V, then samples 1.2 V at 1.0 us and 2.2 V at 43.0 us. INT steps only while
* the hold is idle. After the second sample it returns to VCM, as the integrator does when the gate ends.
vint int_source 0 pwl(0 2.2 0.6u 2.2 0.61u 1.2 42.5u 1.2 42.51u 2.2 43.9u 2.2 44u 1.2)
rint_source int_source INT 100

* SAMPLE
* The sequencer samples for 8 cycles of its 40 MHz clock, with the edges of its output cells, and the
* channel's level shifter drives the hold.
vsample sample_source 0 pwl(0 {vddd} 0.5u {vddd} 0.500137u 0 1u 0 1.000177u {vddd} 1.2u {vddd} 1.200137u 0
+ 43u 0 43.000177u {vddd} 43.2u {vddd} 43.200137u 0)
rsample sample_source sample 100
xwire_sample sample 0 cparasitic C=20f
xup_sample VDD VDDD 0 0 sample sample_hv level_up
xhold VDD 0 IB_SH INT sample_hv OUT sample_hold
xwire_out OUT 0 cparasitic C=30f
cload OUT 0 15p

.save v(INT) v(OUT)
.control
set numdgt=10
tran 2n 84.3u 0 20n

* HELD LEVELS
* Each is read 150 ns after SAMPLE falls, where the sequencer raises HIT, and its droop from 1 us to
* 41 us after the fall, with INT at VCM. meas keeps six digits, so the droop is read on OUT less its
* held level.
let int_low = -1
let out_low = -1
let int_high = -1
let out_high = -1
meas tran int_low find v(INT) at=1.199u
meas tran out_low find v(OUT) at=1.35u
meas tran int_high find v(INT) at=43.199u
meas tran out_high find v(OUT) at=43.35u

* DROOP
let low_residual = v(OUT) - out_low
let high_residual = v(OUT) - out_high
let low_start = -1
let low_end = -1
let high_start = -1
let high_end = -1
meas tran low_start find low_residual at=2.2u
meas tran low_end find low_residual at=42.2u
meas tran high_start find high_residual at=44.2u
meas tran high_end find high_residual at=84.2u

let hold_int_low_v = int_low
let hold_out_low_v = out_low
let hold_int_high_v = int_high
let hold_out_high_v = out_high
let droop_low_change_v = low_end - low_start
let droop_high_change_v = high_end - high_start
let droop_span_s = 40u
print hold_int_low_v hold_out_low_v hold_int_high_v hold_out_high_v
print droop_low_change_v droop_high_change_v droop_span_s
.endc
.end
