Apugate threshold offset on IN, with the divider and the integrator in reset connected
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam half_vdd={vdd/2}
.include core_bench.spice

* The threshold ramps up through IN at 2 mV/us, slowly enough that the comparator's delay adds 20 uV.
vvth vth_board 0 pwl(0 1.19 2u 1.19 12u 1.21)
vkeep keep_source 0 0
vsample sample_source 0 0
varm arm_source 0 0
vread read_source 0 0

.save v(VTH) v(VCM) v(IN) v(xcore.cmp)
.control
tran 5n 12u
let firing = -1
meas tran firing when v(xcore.cmp)=$&half_vdd rise=1
if firing < 2u
  echo "Error: the comparator did not fire on the ramp, or fired before it"
end
meas tran threshold_vth find v(VTH) at=firing
meas tran reference find v(VCM) at=firing
let offset_mv = (threshold_vth - reference) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
