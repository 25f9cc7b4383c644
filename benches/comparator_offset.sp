Apugate threshold offset on IN, with the divider and the integrator in reset connected
.param vdd=3.3 vddd=1.2 threshold=7m
.csparam half_vdd={vdd/2} stop_level={0.75*vdd}
.include core_bench.spice

* The threshold ramps up through IN at 10 mV/us, so the comparator's delay adds about 0.1 mV, the same
* in every sample. A ramp of 2 mV/us stopped one sample's transient with a collapsed time step.
vvth vth_board 0 pwl(0 1.19 2u 1.19 6u 1.23)

* At the default current tolerance of 1 pA one sample's time step still collapsed on the ramp, at the
* moment its comparator began to switch. 10 pA let it through.
.option abstol=1e-11
vkeep keep_source 0 0
* The hold tracks, so that the operating point finds a defined hold node. Holding, its DC level would
* rest on switch leakage alone, and some mismatch samples then gave no operating point.
vsample sample_source 0 {vddd}
varm arm_source 0 0
vread read_source 0 0

.save v(VTH) v(VCM) v(IN) v(xcore.cmp)
.control
* The run stops once the comparator has fired, since the gate that follows is not measured here.
stop when v(xcore.cmp) > $&stop_level
tran 2n 6u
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
