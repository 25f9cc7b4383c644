Bias start-up after a supply ramp from zero
.param vdd=3.3
.param tramp=1

* SUPPLY
* The source resistance is that of the supply pad and its wire.
vsupply vsrc 0 pwl(0 0 {tramp*1u} {vdd})
rsupply vsrc vdd 10

xbias vdd 0 ib_cmp ib_mono ib_int ib_sh ib_ref bias

* BLOCK LOADS
* Each output sinks into the input diode of the block that it feeds.
vm_cmp ib_cmp d_cmp 0
xd_cmp d_cmp d_cmp 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vm_mono ib_mono d_mono 0
xd_mono d_mono d_mono 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vm_int ib_int d_int 0
xd_int d_int d_int 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
vm_sh ib_sh d_sh 0
xd_sh d_sh d_sh 0 0 sg13_hv_nmos w=2.5u l=1u ng=1 m=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
vm_ref ib_ref d_ref 0
xd_ref d_ref d_ref 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

.save i(vm_cmp) i(vm_mono) i(vm_int) i(vm_sh) i(vm_ref) i(vsupply)

.control
* Each ramp runs 60 us past its end, and the currents go to the settling measurement.
foreach ramp 1 100
  alterparam tramp = $ramp
  reset
  let stop = ($ramp + 60) * 1e-6
  tran 2e-8 $&stop 0 5e-8 uic
  wrdata startup_$ramp i(vm_cmp) i(vm_mono) i(vm_int) i(vm_sh) i(vm_ref)
end
.endc
.end
