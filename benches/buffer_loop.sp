Apugate hold buffer loop gain as a follower into the output load
.param vdd=3.3

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
xbias VDD 0 ib_cmp ib_mono ib_int IB_SH VDD bias
rcmp ib_cmp 0 10k
rmono ib_mono 0 10k
rint ib_int 0 10k

* The AC enters at INT and reaches the buffer through the tracking switch.
vinput int_source 0 dc 1.7 ac 1
rinput int_source INT 50
vsample sample_source 0 {vdd}
rsample sample_source SAMPLE 100
xhold VDD 0 IB_SH INT SAMPLE OUT sample_hold
cload OUT 0 15p

.save v(xhold.hold) v(OUT)
.control
* The follower's loop is closed inside the block, so we read the loop gain from its error voltage,
* T = v(OUT) / (v(HOLD) - v(OUT)), which holds wherever the pair rejects common mode.
ac dec 40 1e3 1e9
let loop = v(OUT)/(v(xhold.hold) - v(OUT))
wrdata loop.txt loop
.endc
.end
