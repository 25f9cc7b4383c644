Apugate divider resistors at the corner, for the channel model

* IN sits 100 mV below VCM, inside the excursion of a ten-photoelectron event, and SUM at VCM, where
* the integrator holds it.
vreference vcm_source 0 1.2
rreference vcm_source VCM 10
vinput in_source 0 1.1
rinput in_source IN 10
vsum sum_source 0 1.2
rsum sum_source SUM 10
xdivider IN SUM VCM 0 divider

.control
set numdgt=10
op
let divider_in_v = v(IN)
let divider_vcm_v = v(VCM)
let divider_sum_v = v(SUM)
let divider_r1_current_a = -i(vreference)
let divider_r2_current_a = -i(vsum)
print divider_in_v divider_vcm_v divider_sum_v divider_r1_current_a divider_r2_current_a
.endc
.end
