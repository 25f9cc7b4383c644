Bias start-up after a supply ramp from zero
.param vdd=3.3
.param tramp=1

* SUPPLY
* The source resistance is that of the supply pad and its wire.
vsupply vsrc 0 pwl(0 0 {tramp*1u} {vdd})
rsupply vsrc vdd 10

xbias vdd 0 ib_cmp ib_mono ib_int ib_sh bias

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

.save i(vm_cmp) i(vm_mono) i(vm_int) i(vm_sh) i(vsupply)

.control
* Each ramp runs 60 us past its end, and the mean current over the last 10 us is taken as final.
let worst = -1
foreach tr 1 100
  alterparam tramp = $tr
  reset
  let tstop = ($tr + 60) * 1e-6
  tran 2e-8 $&tstop 0 5e-8 uic
  let tend = $tr * 1e-6
  foreach out cmp mono int sh
    let icur = i(vm_$out)
    let tail = time ge (tstop - 10e-6)
    let ifinal = mean(icur * tail) / mean(tail)
    let outside = abs(icur - ifinal) gt 0.02 * abs(ifinal)
    let tlast = vecmax(outside * time)
    let settle = (tlast - tend) * 1e6
    if settle lt 0
      let settle = 0
    end
    echo ramp $tr us, $out final $&ifinal A, settle $&settle us
    if settle gt worst
      let worst = settle
    end
  end
  let isup = -i(vsupply)
  let isupfinal = isup[length(isup) - 1]
  echo ramp $tr us, supply current $&isupfinal A
end
if worst lt 0
  echo "settle_us measurement failed"
  quit 1
end
echo "settle_us = $&worst"
.endc
.end
