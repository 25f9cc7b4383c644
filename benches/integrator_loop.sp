Apugate integrator loop gain in reset and integrating states, with the sample-and-hold tracking
.param vdd=3.3 integrating=0

* SUPPLY AND BIAS
vsupply vdd_source 0 {vdd}
rsupply vdd_source VDD 1
xbias VDD 0 ib_cmp ib_mono IB_INT IB_SH VDD bias
rcmp ib_cmp 0 10k
rmono ib_mono 0 10k

* BOARD
vreference vcm_source 0 1.2
rreference vcm_source VCM 10
cnet ANODE 0 10p
rreturn ANODE 0 1meg
ccouple ANODE IN 100n
xdivider IN SUM VCM 0 divider

* The AC is injected in series with the amplifier's VCM pin only, so the divider sees a clean reference.
vinject VCM_PIN VCM dc 0 ac 1
vreset reset_source 0 {integrating*vdd}
rreset reset_source RESET_N 100
xintegrator VDD 0 IB_INT VCM_PIN SUM RESET_N INT integrator

* The integrating state has no DC feedback, so a 1 GH inductor holds INT at 1.7 V and is open at AC.
ldc INT dc_tap 1e9
vdc dc_tap SUM {0.5*integrating}

* SAMPLING LOAD
vsample sample_source 0 {vdd}
rsample sample_source SAMPLE 100
xhold VDD 0 IB_SH INT SAMPLE OUT sample_hold
cload OUT 0 15p

.save v(SUM) v(VCM_PIN) v(INT)
.control
* The amplifier's own loop is closed inside the block, so we read the loop gain from its error voltage,
* T = v(SUM) / (v(VCM_PIN) - v(SUM)), which holds wherever the pair rejects common mode.
foreach state 0 1
  alterparam integrating=$state
  reset
  ac dec 40 1e4 1e9
  let loop = v(SUM)/(v(VCM_PIN) - v(SUM))
  wrdata loop_$state loop
end
.endc
.end
