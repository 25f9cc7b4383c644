*ng_script
* Sourced by the driven benches to place the board's pulse shape, read from TEMPLATE, at PLACE_START in
* the placed pulse named by the variable slot, scaled to PLACE_CHARGE.
.control
* PLACE THE PULSE
let wave = template
let k = 0
while k < template_length - 2
  let wave[k] = template[k + 2] - template[2] + place_start
  let wave[k + 1] = template[k + 3] * place_charge / 1p
  let k = k + 2
end
let wave[template_length - 2] = 1
let wave[template_length - 1] = 0
alter @v.{$slot}.vshape[pwl] = wave
.endc
