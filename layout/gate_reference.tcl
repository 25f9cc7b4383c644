# SIZES
# Finger width, length and fingers of every device, as in xschem/gate_reference.sch. MF is drawn as two
# fingers with its drain in the middle.
array set size {
  MB0 {4 2 1}  MB3 {0.4 2 1}  MO1 {4 2 1}  MO2 {4 2 1}  MO3 {2 2 1}  MO4 {2 2 1}  MF {5 1 2}
  MP1 {4 8 1}  MP2 {4 8 1}
}
# Square MIM side and resistor units (width, length, units in series)
array set side {CC 25.8}
array set resistor {RU {1 35 11}}

# START
# We delete gate_reference.mag first, since Magic would load an earlier run's cell from its folder.
file delete -force gate_reference.mag
load gate_reference
box 0 0 0 0

# DRAWING
proc grid {v} {expr {round($v * 200) / 200.0}}

proc rect {layer x1 y1 x2 y2} {
  box [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
  paint $layer
}

proc vwire {layer x y1 y2 {w 0.2}} {rect $layer [expr {$x - $w/2}] $y1 [expr {$x + $w/2}] $y2}
proc hwire {layer y x1 x2 {w 0.2}} {rect $layer $x1 [expr {$y - $w/2}] $x2 [expr {$y + $w/2}]}

# A cut with 0.045 um of both metals on every side.
proc via {cut lower upper x y} {
  rect $lower [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
  rect $upper [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
  rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}
proc v1 {x y} {via via1 m1 m2 $x $y}
proc v2 {x y} {via via2 m2 m3 $x $y}
proc v3 {x y} {via via3 m3 m4 $x $y}
proc v4 {x y} {via via4 m4 m5 $x $y}

proc label_port {name layer x1 y1 x2 y2} {
  rect $layer $x1 $y1 $x2 $y2
  box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
  label $name c $layer
  port make
}

# Places a kit generator's cell with its origin at x y.
proc place {name generator x y args} {
  box 0 0 0 0
  magic::gencell sg13g2::$generator $name {*}$args
  set def [instance list celldef $name]
  select cell $name
  delete
  select cell [getcell $def child 0 0 parent [grid $x]um [grid $y]um]
  identify $name
  select clear
}

# TRANSISTORS
# A device faces up (gate contact above) or down. edge is the active side away from the gate.
proc mos {name type x edge facing {unit ""}} {
  global dev size
  if {$unit eq ""} {set unit $name}
  lassign $size($unit) w l nf
  set generator [expr {$type eq "n" ? "sg13_hv_nmos" : "sg13_hv_pmos"}]
  if {$facing eq "up"} {
    set y [expr {$edge + $w/2.0 + 0.095}]
    set contacts {topc 1 botc 0}
  } else {
    set y [expr {$edge - $w/2.0 - 0.095}]
    set contacts {topc 0 botc 1}
  }
  place $name $generator $x $y w $w l $l nf $nf {*}$contacts viasrc 0 viadrn 0 viagate 0
  set dev($name) [list $x $y $w $l $nf $facing]
}

proc width {unit} {
  global size
  lassign $size($unit) w l nf
  expr {$nf * ($l + 0.38) + 0.3}
}

# Active bottom and top.
proc active {name} {
  global dev
  lassign $dev($name) x y w l nf facing
  set shift [expr {$facing eq "up" ? -0.095 : 0.095}]
  list [expr {$y - $w/2.0 + $shift}] [expr {$y + $w/2.0 + $shift}]
}
# Source and drain stripes count from the left, gate fingers likewise.
proc stripe {name i} {
  global dev
  lassign $dev($name) x y w l nf
  expr {$x + ($i - $nf/2.0) * ($l + 0.38)}
}
proc finger {name {j 0}} {
  global dev
  lassign $dev($name) x y w l nf
  expr {$x + ($j + 0.5 - $nf/2.0) * ($l + 0.38)}
}
# Stripe end toward the gate (inner) or away from it (outer).
proc stripe_end {name end} {
  global dev
  lassign [active $name] y0 y1
  set facing [lindex $dev($name) 5]
  if {($facing eq "up") == ($end eq "inner")} {return [expr {$y1 - 0.07}]}
  return [expr {$y0 + 0.07}]
}
proc direction {name end} {
  global dev
  set facing [lindex $dev($name) 5]
  expr {(($facing eq "up") == ($end eq "inner")) ? 1 : -1}
}

# Via1 at a stripe's end, inside the stripe. Returns its centre.
proc stripe_via {name i end} {
  set x [stripe $name $i]
  set y [expr {[stripe_end $name $end] - [direction $name $end] * 0.145}]
  v1 $x $y
  list $x $y
}
# Via1 just past a gate finger's contact. Returns its centre.
proc gate_via {name {j 0} {dx 0}} {
  global dev
  lassign [active $name] y0 y1
  set x [expr {[finger $name $j] + $dx}]
  if {[lindex $dev($name) 5] eq "up"} {
    set yp [expr {$y1 + 0.14}]
    set y [expr {$y1 + 0.495}]
  } else {
    set yp [expr {$y0 - 0.14}]
    set y [expr {$y0 - 0.495}]
  }
  rect m1 [expr {$x - 0.145}] $yp [expr {$x + 0.145}] $y
  v1 $x $y
  list $x $y
}
# Metal2 from a via1 centre to x y, the jog at the via, and via2 onto Metal3 at the end.
proc riser {point x y {drop 1}} {
  lassign $point px py
  rect m2 [expr {min($px, $x) - 0.1}] [expr {$py - 0.1}] [expr {max($px, $x) + 0.1}] [expr {$py + 0.1}]
  vwire m2 $x $py $y
  if {$drop} {v2 $x $y}
}
# Metal3 track as wide as a via's pad, at least 0.5 um long.
proc track {y x1 x2} {
  set pad [expr {max(0.145, 0.25 - ($x2 - $x1) / 2.0)}]
  hwire m3 $y [expr {$x1 - $pad}] [expr {$x2 + $pad}] 0.29
}
# Stripe to a supply rail at y on Metal1.
proc rail {name i y} {
  vwire m1 [stripe $name $i] [stripe_end $name outer] $y 0.26
}
# Neighbouring stripes of two devices joined on Metal1.
proc bridge {a i b j} {
  lassign [active $a] a0 a1
  lassign [active $b] b0 b1
  set y0 [expr {max($a0, $b0) + 0.07}]
  set y1 [expr {min($a1, $b1) - 0.07}]
  set y1 [expr {min($y1, $y0 + 0.4)}]
  rect m1 [stripe $a $i] $y0 [stripe $b $j] $y1
  expr {($y0 + $y1) / 2.0}
}
# Gate fingers of one device joined beside their contacts.
proc fingers {name} {
  global dev
  lassign [active $name] y0 y1
  set nf [lindex $dev($name) 4]
  set l [lindex $dev($name) 3]
  set half [expr {$l / 2.0 - 0.02}]
  if {[lindex $dev($name) 5] eq "up"} {
    rect m1 [expr {[finger $name 0] - $half}] [expr {$y1 + 0.14}] [expr {[finger $name [expr {$nf - 1}]] + $half}] [expr {$y1 + 0.30}]
  } else {
    rect m1 [expr {[finger $name 0] - $half}] [expr {$y0 - 0.30}] [expr {[finger $name [expr {$nf - 1}]] + $half}] [expr {$y0 - 0.14}]
  }
}
# Gate tied to the end of stripe i beside it.
proc tie {name i} {
  global dev
  lassign [active $name] y0 y1
  set x [stripe $name $i]
  set gate [finger $name [expr {$i > 0 ? $i - 1 : 0}]]
  if {[lindex $dev($name) 5] eq "up"} {
    rect m1 $gate [expr {$y1 - 0.3}] [expr {$x + ($x > $gate ? 0.13 : -0.13)}] [expr {$y1 + 0.30}]
  } else {
    rect m1 $gate [expr {$y0 + 0.3}] [expr {$x + ($x > $gate ? 0.13 : -0.13)}] [expr {$y0 - 0.30}]
  }
}

# SUPPLIES
proc ptap {x1 y1 x2 y2} {
  rect hvpsd $x1 $y1 $x2 $y2
  rect hvpsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
  rect m1 $x1 $y1 $x2 $y2
}
proc ntap {x1 y1 x2 y2} {
  rect hvnsd $x1 $y1 $x2 $y2
  rect hvnsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
  rect m1 $x1 $y1 $x2 $y2
}
# A Metal1 rail 1 um high on a tap strip. An HV n-tap needs 0.62 um of n-well around it.
proc vss_rail {x1 x2 y} {
  rect m1 $x1 $y $x2 [expr {$y + 1.0}]
  ptap [expr {$x1 + 0.2}] [expr {$y + 0.2}] [expr {$x2 - 0.2}] [expr {$y + 0.8}]
}
proc vdd_rail {x1 x2 y {taps {}}} {
  rect m1 $x1 $y $x2 [expr {$y + 1.0}]
  if {$taps eq ""} {set taps [list [expr {$x1 + 0.8}] [expr {$x2 - 0.8}]]}
  foreach {a b} $taps {
    ntap $a [expr {$y + 0.2}] $b [expr {$y + 0.8}]
    rect nwell [expr {$a - 0.65}] [expr {$y - 0.45}] [expr {$b + 0.65}] [expr {$y + 1.45}]
  }
}

# ROWS
# Devices placed in columns from x. The upper row faces down with its active top at its edge, and
# the lower row faces up from its edge. A number in the list widens the next gap. Returns the right end.
proc columns {x upper lower gap list} {
  set extra 0
  foreach item $list {
    if {[string is double $item]} {set extra $item; continue}
    lassign [split $item /] top bottom
    set x [expr {$x + $extra}]
    set extra 0
    set w 0
    foreach name [list $top $bottom] {
      if {$name ne "-"} {set w [expr {max($w, [width [unit $name]])}]}
    }
    set c [expr {$x + $w / 2.0}]
    if {$top ne "-"} {mos $top [lindex $upper 0] $c [lindex $upper 1] down [unit $top]}
    if {$bottom ne "-"} {mos $bottom [lindex $lower 0] $c [lindex $lower 1] up [unit $bottom]}
    set x [expr {$x + $w + $gap}]
  }
  return [expr {$x - $gap}]
}
proc unit {name} {
  global size
  if {[info exists size($name)]} {return $name}
  return [string range $name 0 end-1]
}


# Stacked vias, with the minimum area on the metals between them
proc stack {x y layers} {
  set metals {m1 m2 m3 m4 m5}
  foreach layer $layers {
    v$layer $x $y
    foreach m [list [lindex $metals [expr {$layer - 1}]] [lindex $metals $layer]] {
      rect $m [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
  }
}
proc tallest {units} {
  global size
  set w 0
  foreach unit $units {set w [expr {max($w, [lindex $size($unit) 0])}]}
  return $w
}

# ROWS AND TRACKS
# The NMOS row faces up from the VSS rail, and the PMOS row faces down from the VDD rail. Eight Metal3
# tracks run between them, from the bottom: RMONO, VREF and IBIAS, G, OD, DP and the three outputs.
set width 99.6
set gap 0.8
set nmos [columns 3.0 {p 0} {n 2.2} $gap {-/MF -/MO2 -/MO1 -/MB3 -/MB0}]
set base [expr {2.2 + [tallest {MF MO2 MO1 MB3 MB0}] + 1.0}]
lassign [lmap k {0 1 2 3 4 5 6 7} {expr {$base + 0.5 * $k}}] rm bi g od dp ia ib ic
set edge [grid [expr {$ic + 0.995 + [tallest {MP1 MP2 MO3 MO4}]}]]
set vdd [expr {$edge + 0.8}]
# The mirror row in common centroid: the diode's four units and the three outputs share their centre,
# with B on it and A and C either side, and a dummy at each end.
set pmos [columns 3.0 [list p $edge] {n 0} 0.4 {
  MP1X/- MP1A/- MP2A/- MP1B/- MP2B/- MP1C/- MP2C/- MP1D/- MP1Y/- 0.4 MO3/- MO4/-
}]

# SUPPLIES AND GUARD RING
# A substrate ring on VSS encloses the block: the VSS rail below, a strip at each side, and the
# divider's upper strip.
vss_rail 0 $width 0
vdd_rail 1.4 [expr {$width - 1.4}] $vdd [list 3.0 [expr {$width - 3.0}]]
rect nwell 2.35 [expr {$ic + 0.2}] [expr {$pmos + 0.65}] [expr {$vdd + 1.45}]
foreach name {MP1X MP1A MP2A MP1B MP2B MP1C MP2C MP1D MP1Y MO4} {rail $name 0 $vdd}
foreach name {MP1X MP1Y MO3} {rail $name 1 $vdd}
tie MP1X 1
tie MP1Y 1
foreach {name i} {MB3 1 MB0 1} {rail $name $i 1.0}

# REGULATOR
# RMONO joins the outer stripes of MF below it, and OT runs below MO1 to MB3.
set join 1.55
foreach i {0 2} {vwire m1 [stripe MF $i] [stripe_end MF outer] $join 0.26}
rect m1 [expr {[stripe MF 0] - 0.13}] $join [expr {[stripe MF 2] + 0.13}] [expr {$join + 0.26}]
vwire m1 [stripe MO1 0] [stripe_end MO1 outer] $join 0.26
vwire m1 [stripe MB3 0] [stripe_end MB3 outer] $join 0.26
rect m1 [expr {[stripe MO1 0] - 0.13}] $join [expr {[stripe MB3 0] + 0.13}] [expr {$join + 0.26}]
fingers MF
riser [gate_via MF 1] [finger MF 1] $g
riser [stripe_via MF 1 inner] [stripe MF 1] $dp
riser [stripe_via MF 2 inner] [expr {[stripe MF 2] + 0.05}] $rm
riser [gate_via MO2] [finger MO2] $rm
riser [stripe_via MO2 0 inner] [expr {[stripe MO2 0] - 0.05}] $g
bridge MO2 1 MO1 0
riser [stripe_via MO1 1 inner] [expr {[stripe MO1 1] + 0.05}] $od
riser [gate_via MO1] [finger MO1] $bi
riser [gate_via MB3] [finger MB3] $bi
tie MB0 0
riser [gate_via MB0] [finger MB0] $bi
tie MO3 0
rect m1 [finger MO3] [expr {[lindex [active MO3] 0] - 0.30}] [finger MO4] [expr {[lindex [active MO3] 0] - 0.14}]
riser [gate_via MO4 0 -0.6] [expr {[finger MO4] - 0.6}] $od
riser [stripe_via MO4 1 inner] [expr {[stripe MO4 1] + 0.05}] $g

# MIRROR
foreach name {MP1A MP1B MP1C MP1D} {riser [stripe_via $name 1 inner] [expr {[stripe $name 1] + 0.05}] $dp}
foreach name {MP1A MP2A MP1B MP2B MP1C MP2C MP1D} {riser [gate_via $name] [finger $name] $dp}
foreach {name y} [list MP2A $ia MP2B $ib MP2C $ic] {
  riser [stripe_via $name 1 inner] [expr {[stripe $name 1] + 0.05}] $y
}

# Tracks
set reach [expr {$width - 0.145}]
track $rm [expr {[stripe MF 2] + 0.05}] $reach
track $bi [finger MO1] [finger MO1]
track $bi [finger MB3] $reach
track $g [finger MF 1] [expr {[stripe MO4 1] + 0.05}]
track $od [expr {[stripe MO1 1] + 0.05}] [expr {[finger MO4] - 0.6}]
track $dp [stripe MF 1] [expr {[stripe MP1D 1] + 0.05}]
track $ia [expr {[stripe MP2A 1] + 0.05}] $reach
track $ib [expr {[stripe MP2B 1] + 0.05}] $reach
track $ic [expr {[stripe MP2C 1] + 0.05}] $reach

# CAPACITOR
# CC's top plate leaves on TopMetal1 to a Metal5 island below it, and drops on Metal4 to G. Its bottom
# plate runs on Metal5 to the ring.
proc top_plate {tab island via} {
  rect m6 {*}$tab
  rect m5 {*}$island
  lassign $via x y
  rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}
set cc [expr {$side(CC) / 2.0 + 0.6}]
set caps [expr {$vdd + 2.8}]
set xc [expr {$width - 2.6 - $cc}]
set yc [expr {$caps + $cc}]
place CC cap_cmim $xc $yc w $side(CC) l $side(CC)
set yv [expr {$caps - 0.8}]
top_plate [list [expr {$xc - 0.82}] [expr {$yv - 0.7}] [expr {$xc + 0.82}] [expr {$yc - $cc + 1.0}]] \
  [list [expr {$xc - 0.8}] [expr {$yv - 0.6}] [expr {$xc + 1.2}] [expr {$yv + 0.55}]] [list $xc $yv]
set x [expr {$xc + 0.7}]
v4 $x $yv
vwire m4 $x $g $yv
v3 $x $g
rect m5 [expr {$xc + $cc - 0.2}] [expr {$yc - 1.0}] $width [expr {$yc + 1.0}]
stack [expr {$width - 0.3}] $yc {4 3 2 1}

# DIVIDER
# RU1 to RU3 as eleven units each, interleaved ABC CBA from left to right between two dummies.
# Each resistor's series links run on Metal2 at its own height above and below the heads.
lassign $resistor(RU) w l n
set pitch 1.8
set head [expr {$l / 2 + 0.24}]
set bottom [expr {$vdd + 6.35}]
set yr [expr {$bottom + $head}]
set top [expr {$yr + $head}]
set xr 5.8
set units {}
for {set p 0} {$p < 3 * $n} {incr p} {
  set group [expr {$p / 3}]
  lappend units [string index [expr {$group % 2 ? "CBA" : "ABC"}] [expr {$p % 3}]]
}
array set start {A bottom B top C bottom}
array set level {A 0.6 B 1.1 C 1.6}
array set series {A RU1 B RU2 C RU3}
foreach r {A B C} {set count($r) 0}
for {set p -1} {$p <= 3 * $n} {incr p} {
  set x [expr {$xr + ($p + 1) * $pitch}]
  if {$p < 0 || $p == 3 * $n} {
    place RUX[expr {$p < 0 ? "L" : "R"}] rppd $x $yr w $w l $l bar 0 guard 0 vias 0
    vwire m1 $x $top [expr {$top + 3.6}] 0.26
    vwire m1 $x $bottom [expr {$bottom - 3.6}] 0.26
    continue
  }
  set r [lindex $units $p]
  set k $count($r)
  incr count($r)
  place $series($r)[string index ABCDEFGHIJK $k] rppd $x $yr w $w l $l bar 0 guard 0 vias 0
  lappend xs($r) $x
}
foreach r {A B C} {
  set xlist $xs($r)
  for {set k 0} {$k < $n - 1} {incr k} {
    set up [expr {($k % 2 == 0) == ($start($r) eq "bottom")}]
    set y [expr {$up ? $top + $level($r) : $bottom - $level($r)}]
    set h [expr {$up ? $top : $bottom}]
    foreach x [lrange $xlist $k [expr {$k + 1}]] {
      vwire m1 $x $h $y 0.26
      v1 $x $y
    }
    hwire m2 $y [lindex $xlist $k] [lindex $xlist [expr {$k + 1}]]
  }
}
# Divider ends: VDD drops to its rail on Metal2, VREF leaves below on Metal3 and VU above, VSS to the
# upper strip.
proc divider_end {x head y} {
  vwire m1 $x $head $y 0.26
  v1 $x $y
  rect m2 [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]
  v2 $x $y
}
set vref [expr {$bottom - 2.1}]
set vu [expr {$top + 2.1}]
set x [lindex $xs(A) 0]
vwire m1 $x $bottom [expr {$bottom - 2.6}] 0.26
v1 $x [expr {$bottom - 2.6}]
vwire m2 $x [expr {$vdd + 0.5}] [expr {$bottom - 2.6}]
v1 $x [expr {$vdd + 0.5}]
divider_end [lindex $xs(A) end] $top $vu
divider_end [lindex $xs(B) 0] $top $vu
divider_end [lindex $xs(B) end] $bottom $vref
divider_end [lindex $xs(C) 0] $bottom $vref
vwire m1 [lindex $xs(C) end] $top [expr {$top + 3.6}] 0.26
track $vu [lindex $xs(B) 0] [lindex $xs(A) end]
track $vref [expr {min([finger MO1], [lindex $xs(C) 0])}] [lindex $xs(B) end]
v3 [finger MO1] $vref
vwire m4 [finger MO1] $bi $vref
v3 [finger MO1] $bi
set right [expr {$xr + 3 * $n * $pitch + 2 * $pitch}]
foreach {y x2} [list [expr {$top + 3.6}] $width [expr {$bottom - 3.6}] [expr {$right + 0.5}]] {
  rect m1 0 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
  ptap 1.0 [expr {$y - 0.3}] [expr {$x2 - 0.5}] [expr {$y + 0.3}]
}
set height [expr {$top + 4.0}]
ptap 0 0 0.6 $height
ptap [expr {$width - 0.6}] 0 $width $height

# PORTS
label_port VSS metal1 0 0 0.6 0.6
label_port VDD metal1 [expr {$width - 3.0}] $vdd [expr {$width - 2.0}] [expr {$vdd + 1.0}]
foreach {name y} [list RMONO $rm IBIAS $bi IDIS_A $ia IDIS_B $ib IDIS_C $ic] {
  label_port $name metal3 [expr {$width - 0.6}] [expr {$y - 0.1}] $width [expr {$y + 0.1}]
}
