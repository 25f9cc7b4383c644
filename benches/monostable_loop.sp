Apugate gate reference loop gain, with the pin's pad and board trace on RMONO
.param vdd=3.3

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
xbias VDD 0 ib_cmp ib_mono ib_int ib_sh IB_REF bias
rcmp ib_cmp 0 10k
rmono_bias ib_mono 0 10k
rint ib_int 0 10k
rsh ib_sh 0 10k

* REFERENCE
* Each output sinks into the input diode of a monostable, through its wire.
xreference VDD 0 IB_REF RMONO IDIS_A IDIS_B IDIS_C gate_reference
xdiode_a IDIS_A IDIS_A 0 0 sg13_hv_nmos w=2u l=16u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdiode_b IDIS_B IDIS_B 0 0 sg13_hv_nmos w=2u l=16u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdiode_c IDIS_C IDIS_C 0 0 sg13_hv_nmos w=2u l=16u ng=1 m=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
cwire_a IDIS_A 0 30f
cwire_b IDIS_B 0 30f
cwire_c IDIS_C 0 30f

* The external gate resistor, with the pad, bond wire and board trace on the pin.
rmono RMONO 0 100k
cpin RMONO 0 5p

* The AC enters as a current into the regulator's reference node, so the loop stays closed and its
* DC point is the circuit's own.
iinject 0 xreference.vref dc 0 ac 1u

.save v(RMONO) v(xreference.vref)
.control
* T = v(RMONO) / (v(VREF) - v(RMONO)) holds wherever the pair rejects common mode.
op
print v(RMONO) v(xreference.vref)
ac dec 40 1e3 1e9
let loop = v(RMONO)/(v(xreference.vref) - v(RMONO))
wrdata loop_0 loop
.endc
.end
