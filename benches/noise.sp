Apugate input-referred charge noise in the integrating state
.param vdd=3.3 vddd=1.2 threshold=7m
.include core_bench.spice

* KEEP holds the integrator open, as between gate opening and hold. The noise is read at INT with the
* hold idle: with SAMPLE high as well the operating point does not converge. The hold adds kT/C of
* 3 pF (37 uV, 0.0007 pC at 27 C) and its buffer's noise, which this figure leaves out.
vvth vth_board 0 {1.2 - threshold}
iinject 0 anode dc 0 ac 1

* DC LOOP
* The open integrator has no DC feedback, so a slow servo holds INT at 1.7 V. It feeds IN
* through 100 MOhm after a 1 Hz pole, which leaves a loop gain of about 1e-3 at 10 kHz.
bservo servo 0 v=1.2 + 1000 * (v(xcore.int) - 1.7)
rpole servo pole 1meg
cpole pole 0 160n
rdc pole IN 100meg

.control
* KEEP HIGH
* SAMPLE and ARM stay low on their scheduled levels.
let level_wave = 0 * vector(4)
let level_wave[1] = logic_high
let level_wave[2] = 1
let level_wave[3] = logic_high
alter @i.xkeep.ilevel[pwl] = level_wave
op
let int_op = v(xcore.int)
echo "int_op_v = $&int_op"
if abs(int_op - 1.7) > 0.01
  echo "Error: INT sits at $&int_op V, outside 10 mV of 1.7 V"
end
noise v(xcore.int) iinject dec 20 1k 100meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum
ac dec 20 1k 100meg
let response = v(xcore.int)
wrdata charge_response.txt response
.endc
.end
