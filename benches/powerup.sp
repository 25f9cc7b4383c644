Apugate power-up from zero supplies, VDDD 20 us after VDD, then two strobed 2 pC events
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam half_vdd={vdd/2}
.include board.spice
.include ../spice/channel.spice

* SUPPLIES
* VDD ramps over the first 10 us and VDDD from 20 to 30 us. Nothing in the channel starts from an initial
* condition, so the monostable's latch, the level shifters and the hold come up as the ramps leave them.
vvdd vdd_board 0 pwl(0 0 10u {vdd})
rvdd vdd_board VDD 0.5
vvddd vddd_board 0 pwl(0 0 20u 0 30u {vddd})
rvddd vddd_board VDDD 0.5

* REFERENCES
* The board's references are up before the channel's supplies, so the coupling capacitor starts charged.
* Had they ramped with VDD, the 100 nF would charge through the 1 MOhm return and hold IN 11.9 mV below
* VCM, past the threshold, for about 53 ms, which is the blind time at power-up.
vvcm vcm_board 0 1.2
rvcm vcm_board VCM 10
cvcm VCM 0 100n
vvth vth_board 0 {1.2 - threshold}
rvth vth_board VTH 10
cvth VTH 0 100n
rmono RMONO 0 100k
cout OUT 0 15p

* CHANNEL
xboard anode IN board
xchannel IN VTH VCM RMONO OUT CLK RST_N STROBE READ_REQ CLEAR HIT PEDESTAL GATE_FAULT VDD VDDD 0 channel
xclk_driver clk_source CLK clock_driver
xrst_driver rst_source RST_N logic_driver
xstrobe_driver strobe_source STROBE logic_driver
xread_driver read_source READ_REQ logic_driver
xclear_driver clear_source CLEAR logic_driver
chit HIT 0 5f
cpedestal PEDESTAL 0 5f
cgate_fault GATE_FAULT 0 5f

* SEQUENCE
* CLK reaches the sequencer through an input buffer on VDDD, so its edges start with VDDD's ramp, while
* RST_N is low. RST_N is released 1 us after VDDD is up. The first event comes 1.6 us after that, as in
* channel_gain, and an equal event 3.5 us later is the reference for it.
vclk clk_source 0 pulse(0 {vddd} 20.005u 1n 1n 11.5n 25n)
vrst rst_source 0 pwl(0 0 31u 0 31.001u {vddd})
xfirst anode pmt_pulse charge=2p start=32.6u
xsecond anode pmt_pulse charge=2p start=36.1u
vstrobe strobe_source 0 pwl(0 0 33.6u 0 33.601u {vddd} 33.65u {vddd} 33.651u 0
+ 37.1u 0 37.101u {vddd} 37.15u {vddd} 37.151u 0)
vclear clear_source 0 pwl(0 0 34.6u 0 34.601u {vddd} 34.7u {vddd} 34.701u 0)
vread read_source 0 0

.save v(OUT) v(HIT) v(xchannel.xcore.gate) v(xchannel.xcore.keep_hv) v(xchannel.xcore.sample_hv)
+ v(xchannel.xcore.arm_hv) v(xchannel.xcore.read_trig_hv)
.control
tran 2n 38.1u

* ONSETS
set onset_pulses = ( xfirst xsecond )
source $ROOT/benches/onset_check.spice

* HELD VALUES
let early_gate = -1
let keep_peak = -1
let sample_peak = -1
let arm_peak = -1
let read_trig_peak = -1
let held_first = -1
let held_second = -1
let hit_first = -1
let hit_second = -1
meas tran early_gate max v(xchannel.xcore.gate) from=0 to=32.6u
meas tran keep_peak max v(xchannel.xcore.keep_hv) from=0 to=31u
meas tran sample_peak max v(xchannel.xcore.sample_hv) from=0 to=31u
meas tran arm_peak max v(xchannel.xcore.arm_hv) from=0 to=31u
meas tran read_trig_peak max v(xchannel.xcore.read_trig_hv) from=0 to=31u
meas tran held_first find v(OUT) at=34.59u
meas tran held_second find v(OUT) at=38.09u
meas tran hit_first find v(HIT) at=34.59u
meas tran hit_second find v(HIT) at=38.09u
if early_gate < -0.5 or keep_peak < -0.5 or sample_peak < -0.5 or arm_peak < -0.5 or read_trig_peak < -0.5
  echo "Error: a logic level could not be read"
end
if held_first < 0 or held_second < 0 or hit_first < 0 or hit_second < 0
  echo "Error: a held value or flag could not be read"
end

* FIGURES
let powerup_mv = (held_first - held_second) * 1000
let powerup_hit = (hit_first gt 0.5) * (hit_second gt 0.5)
let powerup_early_gate = early_gate gt $&half_vdd
let peaks = vector(4)
let peaks[0] = keep_peak
let peaks[1] = sample_peak
let peaks[2] = arm_peak
let peaks[3] = read_trig_peak
let powerup_logic_v = vecmax(peaks)
echo "powerup_held_v = $&held_first"
echo "powerup_mv = $&powerup_mv"
echo "powerup_hit = $&powerup_hit"
echo "powerup_early_gate = $&powerup_early_gate"
echo "powerup_logic_v = $&powerup_logic_v"
.endc
.end
