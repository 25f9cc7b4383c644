Apugate threshold offset on IN of the schematic comparator, with the divider and the integrator in reset connected
.param vdd=3.3
.csparam half_vdd={vdd/2} stop_level={0.75*vdd}
.include board.spice

* SUPPLIES AND REFERENCES
vvdd vdd_board 0 {vdd}
rvdd vdd_board VDD 0.5
vvcm vcm_board 0 1.2
rvcm vcm_board VCM 10
cvcm VCM 0 100n
rvth vth_board VTH 10
cvth VTH 0 100n
rmono RMONO 0 100k

* The threshold ramps up through IN at 10 mV/us, so the comparator's delay adds about 0.1 mV, the same
* in every sample.
vvth vth_board 0 pwl(0 1.19 2u 1.19 6u 1.23)

* BLOCKS
* The specification judges the offset on schematic mismatch. The extraction lists each finger of the
* input pair as a device, and the kit draws mismatch once per device, so it reads about a third less.
* comparator_schematic is the schematic comparator under its own name, since the channel's comparator
* is the extracted one.
xboard anode IN board
xbias VDD 0 ib_cmp ib_mono ib_int ib_sh ib_ref bias
xdivider IN sum VCM 0 divider
xcomparator VDD 0 ib_cmp VTH IN read_trig_hv cmp comparator_schematic
xintegrator VDD 0 ib_int VCM sum reset_n int integrator
* The extracted monostable loads CMP with its differentiator and draws its bias and discharge current as
* in the channel.
xreference VDD 0 ib_ref RMONO idis 0 0 gate_reference
xmonostable VDD 0 ib_mono cmp idis arm_hv keep_hv gate monostable_reset_n monostable
.ic v(xmonostable.q)=0

* Wire loads of channel_core.
cwire_in IN 0 30f
cwire_cmp cmp 0 20f
cwire_gate gate 0 30f
cwire_reset monostable_reset_n 0 30f
cwire_idis idis 0 30f

* LOGIC LEVELS
* The level shifters' outputs are at VSS in this state, and the integrator is held in reset.
vread read_trig_hv 0 0
varm arm_hv 0 0
vkeep keep_hv 0 0
vreset reset_n 0 0

* The comparator's inverters switch within a nanosecond, while the slow ramp lets the step grow to 2 ns.
* With the default trtol one Newton iterate across that edge left the transistor models' range and became
* NaN, and ngspice retried every smaller step from it until the step collapsed. trtol=1 shortens the step
* on the edge.
.option trtol=1

.save v(VTH) v(VCM) v(IN) v(cmp)
.control
* The run stops once the comparator has fired, since the gate that follows is not measured here.
stop when v(cmp) > $&stop_level
tran 2n 6u
let firing = -1
meas tran firing when v(cmp)=$&half_vdd rise=1
if firing < 2u
  echo "Error: the comparator did not fire on the ramp, or fired before it"
end
meas tran threshold_vth find v(VTH) at=firing
meas tran reference find v(VCM) at=firing
let offset_mv = (threshold_vth - reference) * 1000
echo "offset_mv = $&offset_mv"
.endc
.end
