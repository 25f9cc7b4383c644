# SIZES
# Finger width, length and fingers of every device, as in xschem/monostable.sch. A wide device is
# drawn as two fingers with its output in the middle.
array set size {
  MB0 {4 2 1}  MB1 {2 2 1}  MB2 {4 2 1}
  MFL {0.5 40 1} MN1 {2 16 1} MN2 {2 16 1} MHS1 {2 16 1} MHS2 {2 16 1} M1 {4 0.45 1}
  MHP1 {2 8 1} MHP2 {2 8 1} MHN1 {2 16 1} MHN2 {2 16 1}
  MCT {4 2 1}  MC1 {4 1 1}  MC2 {4 1 1}  MC3 {2 2 1}  MC4 {2 2 1}  MC5 {4 2 1}
  MC6 {4 2 1}  MC7 {1 0.45 1} MC8 {2 0.45 1} MC9 {1 0.45 1} MC10 {2 0.45 1}
  MDC {4 0.45 1} MS {2 0.45 1} MEN {2 0.45 1} MQ {1 0.45 1} PQ {0.5 1 1}
  MR1 {1 0.45 1} MR2 {1 0.45 1} PR1 {2 0.45 1} PR2 {2 0.45 1} MG1 {1 0.45 2} MG2 {2.5 0.45 2}
  PN1 {3 0.45 1} PN2 {3 0.45 1} PN3 {3 0.45 1} MN3 {1 0.45 1} MN4 {1 0.45 1} MN5 {1 0.45 1}
  MD1 {1.5 0.45 2} MD2 {4 0.45 2} MD3 {0.5 0.45 1} MD4 {1 0.45 1}
  MH {2 0.45 1} MH1 {0.5 2 1} MH2 {1 2 1} MH3 {0.5 0.45 1} MH4 {1 0.45 1}
  ME1 {0.5 0.45 1} ME2 {0.5 0.45 1} PE1 {2 0.45 1} PE2 {2 0.45 1}
}
# Square MIM sides and resistor units (width, length, units in series)
array set side {C2 20.04 C3 15.5 C1 8.2 CPU 3.6}
array set resistor {RU {1 35 11} RD {0.5 9.625 4}}

# START
# We delete monostable.mag first, since Magic would load an earlier run's cell from its folder.
file delete -force monostable.mag
load monostable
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

# LOGIC
# Latch, reset output and hold-off, PMOS above NMOS with one gate channel between them. Paired
# devices share their gate, or their output, on one straight Metal2 line.
set gap 0.8
set x0 16.2
set right [columns $x0 {p 13.9} {n 1.9} $gap {
  -/MDC  -/MEN  -/MS  PQ/MQ  PR2/MR2  PR1/MR1  MG2/MG1  PN1/MN3  PN2/MN4  PN3/MN5
  MD2/MD1  MD4/MD3  MH/-  MH2/MH1  MH4/MH3  PE1/ME1  PE2/ME2
}]
lassign [lmap k {0 1 2 3 4} {expr {6.9 + 0.5 * $k}}] t0 t1 t2 t3 t4

# Supplies
vss_rail 0 [expr {$right + 1}] 0
vdd_rail 16 72.8 14.8 [list [expr {[stripe PQ 0] - 0.6}] [expr {$right + 0.2}]]
rect nwell [expr {[stripe PQ 0] - 1.4}] 9.2 [expr {$right + 0.9}] 15.3
foreach {name i} {MDC 1 MEN 0 MQ 1 MR2 0 MR1 1 MG1 0 MG1 2 MN3 0 MN4 1 MN5 0 MD1 0 MD1 2
                  MD3 1 MH1 1 MH3 1 ME1 0 ME2 1} {rail $name $i 1.0}
foreach {name i} {PQ 1 PR1 1 MG2 0 MG2 2 PN1 0 MD2 0 MD2 2 MD4 1 MH 0 MH2 1 MH4 1 PE1 0} {
  rail $name $i 14.8
}

# D to MS, QB from MS, MQ and PQ
tie MDC 1
set d [stripe_via MDC 0 inner]
riser $d [expr {[lindex $d 0] - 0.05}] $t0
riser [gate_via MS] [finger MS] $t0
riser [gate_via MEN] [finger MEN] $t2
bridge MEN 1 MS 0
set x [expr {[stripe PQ 0] - 0.05}]
set y [bridge MS 1 MQ 0]
v1 $x $y
riser [stripe_via PQ 0 inner] $x $y 0
v2 $x $t1
# Q from MR2, MR1 and PR2
set x [expr {([stripe MR2 1] + [stripe MR1 0]) / 2}]
set y [bridge MR2 1 MR1 0]
v1 $x $y
vwire m2 $x $y $t0
v2 $x $t0
riser [stripe_via PR2 0 inner] [expr {[stripe PR2 0] - 0.05}] $t0
bridge PR2 1 PR1 0
# Gates shared by a column, and the track each one joins
foreach {top bottom track} [list PQ MQ $t0  PR2 MR2 $t1  PR1 MR1 $t3  PN1 MN3 $t0  PN2 MN4 $t3 \
                                 PN3 MN5 $t3  MD4 MD3 $t0  MH2 MH1 $t3  MH4 MH3 $t4  PE1 ME1 $t0  PE2 ME2 $t1] {
  lassign [gate_via $top] x y
  riser [gate_via $bottom] $x $y 0
  v2 $x $track
}
foreach {top bottom track} [list MG2 MG1 $t1  MD2 MD1 $t0] {
  fingers $top
  fingers $bottom
  lassign [gate_via $top 0 -0.06] x y
  riser [gate_via $bottom 0 -0.06] $x $y 0
  v2 $x $track
}
# Outputs shared by a column
foreach {top bottom i track} [list MG2 MG1 1 $t3  MD2 MD1 1 $t3  MD4 MD3 0 $t1  MH2 MH1 0 $t4  MH4 MH3 0 $t0] {
  set x [expr {[stripe $top $i] + ($i == 0 ? -0.05 : 0)}]
  set y [lindex [stripe_via $top $i inner] 1]
  riser [stripe_via $bottom $i inner] $x $y 0
  rect m2 [expr {min([stripe $top $i], $x) - 0.1}] [expr {$y - 0.1}] [expr {max([stripe $top $i], $x) + 0.1}] [expr {$y + 0.1}]
  v2 $x $track
}
set logic(gate) [stripe MG1 1]
set logic(reset) [stripe MD1 1]

# RSTI from MN3, MN4, MN5 and PN3, to MD1, MD2, MD3, MD4 and MH
set x [expr {([stripe MN3 1] + [stripe MN4 0]) / 2}]
set y [bridge MN3 1 MN4 0]
v1 $x $y
vwire m2 $x $y $t0
v2 $x $t0
bridge PN1 1 PN2 0
bridge PN2 1 PN3 0
set x [expr {[stripe PN3 1] + 0.05}]
set y [lindex [stripe_via MN5 1 inner] 1]
riser [stripe_via PN3 1 inner] $x $y 0
rect m2 [expr {[stripe MN5 1] - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
v2 $x $t0
riser [gate_via MH] [finger MH] $t0
riser [stripe_via MH 1 inner] [expr {[stripe MH 1] + 0.05}] $t3

# EN from ME1, ME2 and PE2
set x [expr {([stripe ME1 1] + [stripe ME2 0]) / 2}]
set y [bridge ME1 1 ME2 0]
v1 $x $y
vwire m2 $x $y $t2
v2 $x $t2
bridge PE1 1 PE2 0
riser [stripe_via PE2 1 inner] [expr {[stripe PE2 1] + 0.05}] $t2

# Tracks
set logic(d) [expr {[stripe MDC 0] - 0.05}]
track $t0 $logic(d) [finger MS]
track $t0 [finger MQ] [finger MN3]
track $t0 [expr {([stripe MN3 1] + [stripe MN4 0]) / 2}] [finger MH]
track $t0 [expr {[stripe MH4 0] - 0.05}] [finger PE1]
track $t1 [expr {[stripe PQ 0] - 0.05}] [expr {[finger MG2 0] - 0.06}]
track $t1 [expr {[stripe MD4 0] - 0.05}] [finger PE2]
track $t2 [finger MEN] [expr {[stripe PE2 1] + 0.05}]
track $t3 [expr {[stripe MH 1] + 0.05}] [finger MH2]
track $t4 [expr {[stripe MH2 0] - 0.05}] [finger MH4]

# TIMING
# The timing comparator inside a substrate ring, PMOS below NMOS. MC1 and MC2 sit in their own
# well on TT with its tap between them.
set right [columns 2.4 {n 32.4} {p 20.4} $gap {
  MC3/MC1 0.6 MC4/MC2 1.2 -/MCT -/MB2 MC5/MC6 MC7/MC8 MC9/MC10 -/M1
}]
lassign [lmap k {0 1 2 3 4} {expr {25.4 + 0.5 * $k}}] t0 t1 t2 t3 t4
set ring [expr {$right + 1.3}]

# Supplies and wells
foreach {x1 y1 x2 y2} [list 0.5 16.9 [expr {$ring + 0.6}] 17.5  0.5 16.9 1.1 34.0 \
                            $ring 16.9 [expr {$ring + 0.6}] 34.0] {
  ptap $x1 $y1 $x2 $y2
}
set well [list [expr {[stripe MC1 0] - 0.8}] [expr {[stripe MC2 1] + 0.8}]]
vdd_rail 1.5 [expr {$ring - 0.3}] 18.6 [list [expr {[lindex $well 1] + 1.3}] [expr {$right - 0.2}]]
rect nwell [expr {[lindex $well 1] + 1.3 - 0.65}] 19.7 [expr {$right + 0.65}] 25.05
rect nwell [lindex $well 0] 19.75 [lindex $well 1] 25.05
ntap [expr {[stripe MC1 1] + 0.95}] 20.6 [expr {[stripe MC2 0] - 0.95}] 24.2
foreach x {17 20.5 24} {
  v1 $x 15.3
  v1 $x 19.1
  vwire m2 $x 15.3 19.1
}
foreach {name i} {MCT 1 MB2 0 MC6 0 MC8 1 MC10 1 M1 0} {rail $name $i 19.6}
foreach {name i} {MC3 1 MC4 0 MC5 0 MC7 1 MC9 1} {rail $name $i 33.2}

# TT from MCT to the pair and its well
bridge MC1 1 MC2 0
vwire m1 [stripe MC2 0] [stripe_end MC2 outer] 19.87 0.26
vwire m1 [stripe MCT 0] [stripe_end MCT outer] 19.87 0.26
rect m1 [expr {[stripe MC2 0] - 0.13}] 19.87 [expr {[stripe MCT 0] + 0.13}] 20.13
# Mirror and diodes
tie MC3 0
tie MB2 1
foreach {top bottom track} [list MC7 MC8 $t3  MC9 MC10 $t2] {
  lassign [gate_via $top] x y
  riser [gate_via $bottom] $x $y 0
  v2 $x $track
}
foreach {top bottom i track} [list MC5 MC6 1 $t3  MC7 MC8 0 $t2  MC9 MC10 0 $t3] {
  set x [expr {[stripe $top $i] + ($i == 0 ? -0.05 : 0.05)}]
  set y [lindex [stripe_via $top $i inner] 1]
  riser [stripe_via $bottom $i inner] $x $y 0
  rect m2 [expr {[stripe $top $i] - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
  v2 $x $track
}
riser [gate_via MC1] [finger MC1] $t0
riser [gate_via MC3] [finger MC3] $t2
riser [gate_via MC2] [finger MC2] $t1
riser [gate_via MC4] [finger MC4] $t2
riser [gate_via MCT] [finger MCT] $t1
riser [gate_via MB2] [finger MB2] $t1
riser [gate_via MC6] [finger MC6] $t1
riser [gate_via MC5] [finger MC5] $t2
riser [gate_via M1] [finger M1] $t4
riser [stripe_via MC1 0 inner] [expr {[stripe MC1 0] - 0.05}] $t2
riser [stripe_via MC2 1 inner] [expr {[stripe MC2 1] + 0.05}] $t2
riser [stripe_via MC4 1 inner] [expr {[stripe MC4 1] + 0.05}] $t2
riser [stripe_via M1 1 inner] [expr {[stripe M1 1] + 0.05}] $t0

# Tracks
set timing(vc) 25.0
set timing(q) 25.5
set timing(rst) [finger PR1]
track $t0 [finger MC1] [expr {[stripe M1 1] + 0.05}]
track $t1 [finger MC2] [finger MC2]
track $t1 [finger MCT] 29.7
track $t2 [expr {[stripe MC1 0] - 0.05}] [finger MC4]
track $t2 [expr {[stripe MC2 1] + 0.05}] [finger MC5]
track $t2 [expr {[stripe MC7 0] - 0.05}] [finger MC9]
track $t3 [expr {[stripe MC5 1] + 0.05}] [finger MC7]
track $t3 [expr {[stripe MC9 0] - 0.05}] $timing(rst)
track $t4 $timing(q) [finger M1]
set timing(vref) [finger MC2]
set timing(t0) $t0
set timing(t1) $t1
set timing(t3) $t3
set timing(t4) $t4

# BIAS AND HOLD-OFF SINK
# MB1 and MB0, then the sink of C3, MHN1 and MHN2, all facing down. HM runs on t3 and HC on t2.
set right [columns 29.6 {n 32.4} {p 0} $gap {MB1/- MB0/- MHN1/- MHN2/-}]
vss_rail 0 72.8 33.2
tie MB0 0
tie MHN1 0
foreach {name i} {MB1 1 MB0 1 MHN1 1 MHN2 0} {rail $name $i 33.2}
foreach name {MB1 MB0} {riser [gate_via $name] [finger $name] $t0}
foreach name {MHN1 MHN2} {riser [gate_via $name] [finger $name] $t3}
riser [stripe_via MB1 0 inner] [expr {[stripe MB1 0] - 0.05}] $t1
set sink(hc) [expr {[stripe MHN2 1] - 0.1}]
riser [stripe_via MHN2 1 inner] $sink(hc) $t2
set sink(hm) [expr {[finger MHN2] - 2.0}]
track $t0 [finger MB1] 72.8
track $t3 [finger MHN1] [finger MHN2]
track $t2 $sink(hc) $sink(hc)
set sink(t2) $t2
set sink(t3) $t3


# DISCHARGE MIRROR
# MN1 takes IDIS, MN2 discharges C2, and MHS1 and MHS2 in series take IDIS/2 for C3's sink, all in
# one orientation. The floor device MFL and the PMOS diode MHP1 with its copy MHP2 lie in the PMOS row
# above them. MFL takes PB from the timing block on Metal4, and HM drops to the sink on Metal4.
# The channel and the PMOS row follow the widest device of each row.
proc tallest {units} {
  global size
  set w 0
  foreach unit $units {set w [expr {max($w, [lindex $size($unit) 0])}]}
  return $w
}
set t5 [expr {35.4 + [tallest {MN1 MN2 MHS1 MHS2}] + 1.0}]
lassign [lmap k {2 1} {expr {$t5 + 0.5 * $k}}] t3 t4
set edge [grid [expr {$t3 + 0.995 + [tallest {MFL MHP1 MHP2}]}]]
set vdd [expr {$edge + 0.8}]
set pmos [columns 1.0 [list p $edge] {n 0} 0.4 {MFL/- MHP1/- MHP2/-}]
set nmos [columns 1.0 {p 0} {n 35.4} $gap {-/MN1 -/MN2 -/MHS1 -/MHS2}]

# Supplies
vdd_rail 0 72.8 $vdd
rect nwell 0.35 [expr {$t3 + 0.2}] [expr {$pmos + 0.65}] [expr {$vdd + 1.45}]
foreach {name i} {MFL 0 MHP1 0 MHP2 0} {rail $name $i $vdd}
foreach {name i} {MN1 0 MN2 0 MHS2 1} {rail $name $i 34.2}

# IDIS, VC, HP, HM and PB
tie MN1 1
foreach name {MN1 MN2 MHS1 MHS2} {riser [gate_via $name 0 3.0] [expr {[finger $name] + 3.0}] $t4}
riser [stripe_via MN2 1 inner] [expr {[stripe MN2 1] + 0.05}] $t5
bridge MHS1 1 MHS2 0
riser [stripe_via MHS1 0 inner] [expr {[stripe MHS1 0] - 0.05}] $t5
tie MHP1 1
riser [stripe_via MHP1 1 inner] [expr {[stripe MHP1 1] + 0.05}] $t5
riser [gate_via MHP2] [finger MHP2] $t5
riser [stripe_via MHP2 1 inner] [expr {[stripe MHP2 1] + 0.05}] $t3
riser [stripe_via MFL 1 inner] [expr {[stripe MFL 1] + 0.05}] $t4
riser [gate_via MFL] [finger MFL] $t3
set mirror(pb) 20.8
v3 $mirror(pb) $timing(t1)
vwire m4 $mirror(pb) $timing(t1) $t3
v3 $mirror(pb) $t3

# Tracks
set mirror(vc) $timing(vc)
track $t3 $mirror(pb) [finger MFL]
track $t4 [expr {[finger MN1] + 3.0}] 72.655
track $t5 $mirror(vc) [expr {[stripe MN2 1] + 0.05}]
track $t5 [expr {[stripe MHS1 0] - 0.05}] [finger MHP2]
track $t3 [expr {[stripe MHP2 1] + 0.05}] $sink(hm)
v3 $sink(hm) $t3
vwire m4 $sink(hm) $sink(t3) $t3
v3 $sink(hm) $sink(t3)
set mirror(t4) $t4
set mirror(t5) $t5
set mirror(vdd) $vdd

# CAPACITORS
# A MIM's top plate leaves on TopMetal1 to a Metal5 island, and drops from there to the track below.
proc top_plate {tab island via} {
  rect m6 {*}$tab
  rect m5 {*}$island
  lassign $via x y
  rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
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

# C2 as four units in a square, its bottom plate on VSS
set c2 [expr {$side(C2) + 1.8}]
set x [expr {0.5 + $c2 + 0.06}]
set caps [expr {$mirror(vdd) + 2.8}]
set y [expr {$caps + $c2 + 0.36}]
place C2 cap_cmim $x $y w $side(C2) l $side(C2) nx 2 ny 2
foreach dy {-1 1} {rect m6 [expr {$x - 1.3}] [expr {$y + $dy * 5}] [expr {$x + 1.3}] [expr {$y + $dy * 15}]}
rect m5 [expr {$x - 0.4}] [expr {$y - $c2 + 0.3}] [expr {$x + 0.4}] [expr {$y + $c2 - 0.3}]
set plate [expr {$y - $c2 + 1.1}]
set yv [expr {$caps - 0.7}]
top_plate [list 24.78 [expr {$yv - 0.7}] 26.42 [expr {$plate + 0.2}]] [list 24.4 [expr {$yv - 0.6}] 26.2 [expr {$yv + 0.6}]] [list 25.6 $yv]
v4 $mirror(vc) $yv
vwire m4 $mirror(vc) $timing(t0) $yv
v3 $mirror(vc) $timing(t0)
v3 $mirror(vc) $mirror(t5)
rect m5 0 [expr {$y - 0.5}] 1.0 [expr {$y + 0.5}]
stack 0.4 $y {4 3 2}
set above [expr {$caps + 2 * $c2 + 0.36}]

# C1 and RD beside the latch, D leaving C1 on the right and CMP on the left
place C1 cap_cmim 5.6 9.5 w $side(C1) l $side(C1)
top_plate {9.0 6.08 11.95 7.72} {10.55 6.2 12.3 7.6} {11.3 6.9}
stack 10.75 6.9 {4 3}
track 6.9 10.75 $logic(d)
rect m5 0 9.0 1.2 10.0
v4 0.45 9.5
label_port CMP metal4 0 9.2 0.8 9.8
lassign $resistor(RD) w l n
set pitch 1.3
for {set i 0} {$i < $n} {incr i} {
  place RD[string index ABCD $i] rppd [expr {11.0 + $i * $pitch}] 8.0 w $w l $l bar 0 guard 0 vias 0
}
set head [expr {$l / 2 + 0.24}]
foreach {i y} [list 0 [expr {8.0 + $head}] 1 [expr {8.0 - $head}] 2 [expr {8.0 + $head}]] {
  rect m1 [expr {11.0 + $i * $pitch}] [expr {$y - 0.145}] [expr {11.0 + ($i + 1) * $pitch}] [expr {$y + 0.145}]
}
v1 11.0 [expr {8.0 - $head}]
vwire m2 11.0 [expr {8.0 - $head}] 6.9
v2 11.0 6.9
vwire m1 [expr {11.0 + 3 * $pitch}] [expr {8.0 - $head}] 1.0 0.26

# CPU above the set stack, VDD on top
place CPU cap_cmim 19.5 11.8 w $side(CPU) l $side(CPU)
top_plate {18.68 13.0 20.32 15.95} {18.7 14.45 20.8 15.95} {19.5 15.3}
stack 20.5 15.3 {4 3 2}
rect m5 19.2 8.6 20.4 9.5
v4 19.8 8.95
vwire m4 19.8 7.4 8.95
v3 19.8 7.4
track 7.4 19.8 23.0

# C3 beside the hold-off, HC on the right, rising on Metal4 to its sink
set c3 [expr {$side(C3) / 2.0 + 0.6}]
place C3 cap_cmim 60.2 [expr {0.86 + $c3}] w $side(C3) l $side(C3)
top_plate [list [expr {60.2 + $c3 - 1.5}] 7.58 71.65 9.22] {69.1 7.7 71.5 9.1} {71.0 8.4}
v4 $sink(hc) 8.4
vwire m4 $sink(hc) 8.4 $sink(t2)
v3 $sink(hc) 8.4
v3 $sink(hc) $sink(t2)
track 8.4 [finger MH2] $sink(hc)
rect m1 52 0 72.8 1.0
rect m5 60.0 0.3 61.0 1.2
stack 60.5 0.5 {4 3 2 1}

# DIVIDER
# RU1 to RU3 as eleven units each, interleaved ABC CBA from left to right between two dummies.
# Each resistor's series links run on Metal2 at its own height above and below the heads.
lassign $resistor(RU) w l n
set pitch 1.8
set yr [expr {$above + $l / 2 + 0.24 + 3.6}]
set xr 5.8
set head [expr {$l / 2 + 0.24}]
set top [expr {$yr + $head}]
set bottom [expr {$yr - $head}]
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
# Divider ends, VDD and VREF below, VU and VSS above
proc divider_end {x head y} {
  vwire m1 $x $head $y 0.26
  v1 $x $y
  rect m2 [expr {$x - 0.25}] [expr {$y - 0.145}] [expr {$x + 0.25}] [expr {$y + 0.145}]
  v2 $x $y
}
set divider(vref) [expr {$bottom - 2.1}]
set divider(vdd) [expr {$bottom - 2.6}]
set divider(vu) [expr {$top + 2.1}]
divider_end [lindex $xs(A) 0] $bottom $divider(vdd)
divider_end [lindex $xs(A) end] $top $divider(vu)
divider_end [lindex $xs(B) 0] $top $divider(vu)
divider_end [lindex $xs(B) end] $bottom $divider(vref)
divider_end [lindex $xs(C) 0] $bottom $divider(vref)
vwire m1 [lindex $xs(C) end] $top [expr {$top + 3.6}] 0.26
track $divider(vu) [lindex $xs(B) 0] [lindex $xs(A) end]
track $divider(vref) [expr {min($timing(vref), [lindex $xs(C) 0])}] [expr {max($timing(vref), [lindex $xs(B) end])}]
track $divider(vdd) [lindex $xs(A) 0] 72.655
foreach y [list [expr {$top + 3.6}] [expr {$bottom - 3.6}]] {
  rect m1 0 [expr {$y - 0.4}] [expr {$xr + 3 * $n * $pitch + 2 * $pitch + 0.5}] [expr {$y + 0.4}]
  ptap 1.0 [expr {$y - 0.3}] [expr {$xr + 3 * $n * $pitch + 2 * $pitch}] [expr {$y + 0.3}]
}
foreach {x y} [list $timing(vref) $timing(t1)] {
  v3 $x $divider(vref)
  vwire m4 $x $y $divider(vref)
  v3 $x $y
}

# SUPPLY STRAPS AND PORTS
set height [expr {$top + 4.0}]
rect m2 0 0 0.8 $height
rect m2 72.0 0 72.8 $height
foreach y [list 0.5 17.2 33.7 [expr {$top + 3.6}] [expr {$bottom - 3.6}]] {v1 0.4 $y}
foreach y [list 15.3 [expr {$mirror(vdd) + 0.5}]] {v1 72.4 $y}
v2 72.4 $divider(vdd)
label_port VSS metal2 0 0 0.8 0.8
label_port VDD metal2 72.0 0 72.8 0.8
label_port IBIAS metal3 72.2 [expr {25.4 - 0.1}] 72.8 [expr {25.4 + 0.1}]
label_port IDIS metal3 72.2 [expr {$mirror(t4) - 0.1}] 72.8 [expr {$mirror(t4) + 0.1}]
# GATE, RESET_N, ARM and KEEP leave the logic downwards, RST and Q cross to the timing block.
foreach {name x} [list GATE $logic(gate) RESET_N $logic(reset) ARM [finger PN2] KEEP [finger PN3]] {
  track 8.4 $x $x
  v3 $x 8.4
  vwire m4 $x 0 8.4
  label_port $name metal4 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.6
}
track 8.4 $timing(rst) $timing(rst)
foreach y [list 8.4 $timing(t3)] {v3 $timing(rst) $y}
vwire m4 $timing(rst) 8.4 $timing(t3)
foreach y [list 6.9 $timing(t4)] {v3 $timing(q) $y}
vwire m4 $timing(q) 6.9 $timing(t4)
