Apugate hold and buffer noise at OUT while tracking, into the output load
.param vdd=3.3

vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
xbias VDD 0 ib_cmp ib_mono ib_int IB_SH VDD bias
rcmp ib_cmp 0 10k
rmono ib_mono 0 10k
rint ib_int 0 10k

* INT is an ideal source, so the figure holds only the hold's series resistor and switch, which the hold
* capacitor freezes as its kT/C when SAMPLE falls, and the buffer, which goes on adding its own.
vinput INT 0 dc 1.7 ac 1
vsample sample_source 0 {vdd}
rsample sample_source SAMPLE 100
xhold VDD 0 IB_SH INT SAMPLE OUT sample_hold
cload OUT 0 15p

.control
noise v(OUT) vinput dec 20 1 1g
setplot noise2
let noise_uv = onoise_total * 1e6
echo "hold_noise_uv = $&noise_uv"
.endc
.end
