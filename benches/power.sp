Apugate quiescent power from both supplies, idle and armed
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam analog_supply={vdd}
.include core_bench.spice

vvth vth_board 0 {1.2 - threshold}
vkeep keep_source 0 0
varm arm_source 0 0
vread read_source 0 0

* SEQUENCER OUTPUTS
* After RST_N rises at 50 ns, the sequencer tracks the hold once, from the fourth clock edge to the 44th,
* and then idles with every output low, as rtl/sequencer.sv does with no strobe and no gate.
xsample sample_source scheduled_level

.save i(vvdd) i(vvddd)
.control
let wave = 0 * vector(8)
let rise = clock_first + 4 * clock_period + sample_rise
let fall = clock_first + 44 * clock_period + sample_fall
let wave[0] = rise
let wave[1] = 0
let wave[2] = rise + sample_rise_ramp
let wave[3] = logic_high
let wave[4] = fall
let wave[5] = logic_high
let wave[6] = fall + sample_fall_ramp
let wave[7] = 0
alter @i.xsample.ilevel[pwl] = wave
tran 2n 2u 0 10n

* The currents are taken over the last 0.5 us, long after the first track. Both supplies source current,
* which reads negative.
let vdd_current = 1
let vddd_current = 1
meas tran vdd_current avg i(vvdd) from=1.5u to=2u
meas tran vddd_current avg i(vvddd) from=1.5u to=2u
if vdd_current >= 0 or vddd_current > 0
  echo "Error: a supply current was not measured, or flows into its supply"
end
let power_mw = -(analog_supply * vdd_current + logic_high * vddd_current) * 1000
echo "power_mw = $&power_mw"
.endc
.end
