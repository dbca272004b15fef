# ilo_ring layout

# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ilo_ring.tcl
# It writes layout/ilo_ring.mag and ilo_ring.gds, or both into MAG_OUT where it is set.
# Only the .mag is committed.

set out layout
if {[info exists env(MAG_OUT)]} {set out $env(MAG_OUT)}

drc off
units internal
snap internal
load ilo_ring_draft

# The kit's generator draws every device at the origin, so the layout is built 50 um
# away from it and moved back at the end.
proc iu {x} {return [expr {round($x * 200.0)}]}
proc at {x} {return [expr {round(($x + 50.0) * 200.0)}]}

proc rect {layer x1 y1 x2 y2} {
  box values [at $x1] [at $y1] [at $x2] [at $y2]
  paint $layer
}

# metal1 to metal2, pads 0.26 by 0.32 and 0.32 by 0.26
proc via1 {x y} {
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
}

# metal2 to metal3
proc via2 {x y} {
  rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
  rect metal2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
  rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

proc stack {x y} {
  via1 $x $y
  via2 $x $y
}

# horizontal metal2 and metal1 strips, vertical metal1 and metal3 lines
proc m2h {x1 x2 y {half 0.13}} {rect metal2 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
proc m1h {x1 x2 y {half 0.115}} {rect metal1 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]}
proc m1v {x y1 y2} {rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2}
proc m3v {x y1 y2} {rect metal3 [expr {$x - 0.165}] $y1 [expr {$x + 0.165}] $y2}

# finger pitch of the kit's generator
proc pitch {l} {
  if {$l == 0.15} {return 0.48}
  if {$l == 0.3} {return 0.59}
  error "no pitch for l=$l"
}

# Draw a kit transistor with its first source/drain column at x0 and its diffusion
# bottom at yb. pads is top, bottom or both; with l=0.15 and more than one finger the
# generator alternates the gate contacts, so such devices take both.
proc fet {kind w l nf x0 yb pads} {
  if {$kind eq "nfet"} {set shift 0.155} else {set shift 0.18}
  switch $pads {
    top    {set topc 1; set botc 0; set yc [expr {$yb + $w / 2.0 + $shift}]}
    bottom {set topc 0; set botc 1; set yc [expr {$yb + $w / 2.0 - $shift}]}
    both   {set topc 1; set botc 1; set yc [expr {$yb + $w / 2.0}]}
  }
  set xc [expr {$x0 + $nf * [pitch $l] / 2.0}]
  box values 0 0 0 0
  set params [dict merge [sky130::sky130_fd_pr__${kind}_01v8_defaults] \
    [list w $w l $l nf $nf m 1 guard 0 topc $topc botc $botc]]
  sky130::sky130_fd_pr__${kind}_01v8_draw $params
  box values -2000 -2000 2000 2000
  select area
  move e [at $xc]i
  move n [at $yc]i
  select clear
}

proc gate_y {kind w yb side} {
  if {$kind eq "nfet"} {set gap 0.275} else {set gap 0.32}
  if {$side eq "top"} {return [expr {$yb + $w + $gap}]}
  return [expr {$yb - $gap}]
}

# Tail row device: gates on a shared strip, sources (even columns) and drains (odd
# columns) lifted to metal2 strips. srcy and drny pick which strip is low or high.
proc tail {kind w l nf x0 yb pads srcy drny} {
  fet $kind $w $l $nf $x0 $yb $pads
  set p [pitch $l]
  for {set i 0} {$i <= $nf} {incr i} {
    set x [expr {$x0 + $i * $p}]
    if {$i % 2 == 0} {via1 $x $srcy} else {via1 $x $drny}
  }
  set last [expr {$nf % 2 == 0 ? $nf - 1 : $nf}]
  m2h [expr {$x0 + $p - 0.16}] [expr {$x0 + $last * $p + 0.16}] $drny
}

# Single-finger switch: columns at x0 and x0 + 0.48, gate between them.
proc switch_fet {kind w x0 yb pads} {
  fet $kind $w 0.15 1 $x0 $yb $pads
}

# Rows and columns (um)
set slice 9.0
set xm0 10.8
set xe 44.1
set x_vss_left 0.35
set x_vdd_left 1.05
set x_nbias 1.75
set x_ibias 2.4
set x_vss_right 42.85
set x_vdd_right 43.55

set nt_yb {1.2 3.1 5.0}
set ns_top 8.9
set ps_yb 16.6
set pt_yb [list [expr {$ps_yb + 4.9}] [expr {$ps_yb + 8.2}]]
set top_rail [expr {$ps_yb + 11.1}]
set stage_order {0 1 3 2}

# channel tracks: injn, injp and vss at 0.46 um pitch, then p0..p7 at 0.75 um pitch,
# wide enough to keep the coupling between neighbouring taps small
proc track {i} {return [expr {9.3 + $i * 0.46}]}
proc tap_track {j} {return [expr {11.0 + $j * 0.75}]}

# strip heights of a row of width w at bottom yb
proc low {yb} {return [expr {$yb + 0.16}]}
proc high {yb w} {return [expr {$yb + $w - 0.16}]}

# Substrate tap rail (vss) and nwell tap rail (vdd)
rect psd 0.2 0.1 [expr {$xe - 0.2}] 0.5
rect psc 0.35 0.215 [expr {$xe - 0.35}] 0.385
rect locali 0.27 0.135 [expr {$xe - 0.27}] 0.465
rect viali 0.45 0.215 [expr {$xe - 0.45}] 0.385
rect metal1 0 0 $xe 0.6

set yt $top_rail
rect nwell 0 [expr {$ps_yb - 0.35}] $xe [expr {$yt + 0.8}]
rect nsd 0.2 [expr {$yt + 0.1}] [expr {$xe - 0.2}] [expr {$yt + 0.5}]
rect nsc 0.35 [expr {$yt + 0.215}] [expr {$xe - 0.35}] [expr {$yt + 0.385}]
rect locali 0.27 [expr {$yt + 0.135}] [expr {$xe - 0.27}] [expr {$yt + 0.465}]
rect viali 0.45 [expr {$yt + 0.215}] [expr {$xe - 0.45}] [expr {$yt + 0.385}]
rect metal1 0 $yt $xe [expr {$yt + 0.6}]

# Tail rows: sources on full-length metal2 strips, gates on full-length metal1 strips
foreach yb $nt_yb {
  m2h 0.15 [expr {$xe - 0.15}] [low $yb]
  m1h [expr {$x_nbias - 0.13}] [expr {$xe - 0.3}] [gate_y nfet 1 $yb top]
}
foreach yb $pt_yb {
  m2h 0.15 [expr {$xe - 0.15}] [high $yb 2]
  m1h [expr {$x_ibias - 0.13}] [expr {$xe - 0.3}] [gate_y pfet 2 $yb top]
  m1h [expr {$x_ibias - 0.13}] [expr {$xe - 0.3}] [gate_y pfet 2 $yb bottom]
}

# Bias mirror
set nt3 [lindex $nt_yb 2]
set pt1 [lindex $pt_yb 0]
set pt2 [lindex $pt_yb 1]
tail nfet 1 0.3 4 3.0 $nt3 top [low $nt3] [high $nt3 1]
m2h [expr {$x_nbias - 0.185}] 3.6 [high $nt3 1]
via2 $x_nbias [high $nt3 1]
tail pfet 2 0.15 3 3.0 $pt1 both [high $pt1 2] [low $pt1]
m2h [expr {$x_ibias - 0.185}] 3.6 [low $pt1]
via2 $x_ibias [low $pt1]
tail pfet 2 0.15 4 3.0 $pt2 both [high $pt2 2] [low $pt2]
m2h [expr {$x_nbias - 0.185}] 3.6 [low $pt2]
via2 $x_nbias [low $pt2]

# nbias and ibias verticals, joined to every tail row's gate strips
m3v $x_nbias [expr {[gate_y nfet 1 [lindex $nt_yb 0] top] - 0.165}] [expr {[low $pt2] + 0.165}]
foreach yb $nt_yb {stack $x_nbias [gate_y nfet 1 $yb top]}
m3v $x_ibias [expr {[gate_y pfet 2 $pt1 bottom] - 0.165}] [expr {$top_rail - 0.2}]
foreach yb $pt_yb {
  stack $x_ibias [gate_y pfet 2 $yb top]
  stack $x_ibias [gate_y pfet 2 $yb bottom]
}

# Channel tracks
m2h 0.15 [expr {$xm0 - 2.70 + 0.2}] [track 0] 0.08
m2h 0.15 [expr {$xm0 + 2.70 + 0.2}] [track 1] 0.08
m2h 0.15 [expr {$xe - 0.15}] [track 2] 0.08

# Supply straps at both ends
foreach x [list $x_vss_left $x_vss_right] {
  rect metal3 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {[track 2] + 0.2}]
  stack $x 0.3
  foreach yb $nt_yb {via2 $x [low $yb]}
  via2 $x [track 2]
}
foreach x [list $x_vdd_left $x_vdd_right] {
  rect metal3 [expr {$x - 0.2}] [expr {$pt1 - 0.2}] [expr {$x + 0.2}] [expr {$top_rail + 0.6}]
  foreach yb $pt_yb {via2 $x [high $yb 2]}
  stack $x [expr {$top_rail + 0.3}]
}

# One stage: half a drives p(k), half b drives p(k+4). s is -1 for half a and +1 for
# half b, and every x of half b mirrors half a about the slice centre xm.
proc stage {k xm} {
  global nt_yb ns_top ps_yb pt_yb tap_x
  set nt1 [lindex $nt_yb 0]
  set nt2 [lindex $nt_yb 1]
  set nt3 [lindex $nt_yb 2]
  set pt1 [lindex $pt_yb 0]
  set pt2 [lindex $pt_yb 1]
  set out(a) $k
  set out(b) [expr {$k + 4}]
  set in(a) [expr {($k + 3) % 8}]
  set in(b) [expr {($k + 7) % 8}]
  set latch(a) $out(b)
  set latch(b) $out(a)
  if {$k == 0} {set inj(a) 0; set inj(b) 1} else {set inj(a) 2; set inj(b) 2}

  # shared tails: nfet (7 units) in the third nfet row, pfet (7 units) in the first pfet row
  tail nfet 1 0.3 7 [expr {$xm - 3.5 * 0.59}] $nt3 top [low $nt3] [high $nt3 1]
  via2 $xm [high $nt3 1]
  tail pfet 2 0.15 7 [expr {$xm - 3.5 * 0.48}] $pt1 both [high $pt1 2] [low $pt1]
  via2 $xm [low $pt1]

  # shared tail nodes between the two halves' main switches
  set ynlow [low [expr {$ns_top - 2}]]
  m2h [expr {$xm - 0.46}] [expr {$xm + 0.46}] $ynlow
  via2 $xm $ynlow
  m3v $xm [expr {[high $nt3 1] - 0.165}] [expr {$ynlow + 0.165}]
  set yphigh [high $ps_yb 4]
  m2h [expr {$xm - 0.46}] [expr {$xm + 0.46}] $yphigh
  via2 $xm $yphigh
  m3v $xm [expr {$yphigh - 0.165}] [expr {[low $pt1] + 0.165}]

  foreach half {a b} s {-1 1} {
    # x of a point at distance d from the centre, on this half's side
    set X [list apply {{xm s d} {expr {$xm + $s * $d}}} $xm $s]

    # nfet tails of this half: injection (first row) and latch (second row)
    if {$s < 0} {set x0 [expr {$xm - 0.45 - 6 * 0.59}]} else {set x0 [expr {$xm + 0.45}]}
    tail nfet 1 0.3 6 $x0 $nt1 top [low $nt1] [high $nt1 1]
    tail nfet 1 0.3 6 $x0 $nt2 top [low $nt2] [high $nt2 1]
    # pfet latch tail (second pfet row)
    if {$s < 0} {set x0 [expr {$xm - 0.45 - 6 * 0.48}]} else {set x0 [expr {$xm + 0.45}]}
    tail pfet 2 0.15 6 $x0 $pt2 both [high $pt2 2] [low $pt2]

    # nfet switches, tops aligned: main (w 2), latch (w 1.5), injection (w 1.5)
    set main_s [{*}$X 0.3]
    set main_d [{*}$X 0.78]
    set latch_d [{*}$X 1.38]
    set latch_s [{*}$X 1.86]
    set inj_d [{*}$X 2.46]
    set inj_s [{*}$X 2.94]
    set left [expr {min($main_s, $main_d)}]
    switch_fet nfet 2 $left [expr {$ns_top - 2}] top
    switch_fet nfet 1.5 [expr {min($latch_s, $latch_d)}] [expr {$ns_top - 1.5}] top
    switch_fet nfet 1.5 [expr {min($inj_s, $inj_d)}] [expr {$ns_top - 1.5}] top

    # pfet switches, bottoms aligned, above their nfet partners: main (w 4), latch (w 3)
    switch_fet pfet 4 $left $ps_yb bottom
    switch_fet pfet 3 [expr {min($latch_s, $latch_d)}] $ps_yb bottom

    # sources of the nfet switches
    via1 $main_s $ynlow
    set ylow15 [low [expr {$ns_top - 1.5}]]
    stack $latch_s $ylow15
    m3v $latch_s [expr {[high $nt2 1] - 0.165}] [expr {$ylow15 + 0.165}]
    via2 $latch_s [high $nt2 1]
    stack $inj_s $ylow15
    m3v $inj_s [expr {[high $nt1 1] - 0.165}] [expr {$ylow15 + 0.165}]
    via2 $inj_s [high $nt1 1]

    # sources of the pfet switches
    via1 $main_s $yphigh
    set yphigh3 [high $ps_yb 3]
    stack $latch_s $yphigh3
    m3v $latch_s [expr {$yphigh3 - 0.165}] [expr {[low $pt2] + 0.165}]
    via2 $latch_s [low $pt2]

    # drains: the tap of this half, down the metal3 vertical to its track
    set ynhigh [high $ns_top 0]
    foreach x [list $main_d $latch_d $inj_d] {via1 $x $ynhigh}
    m2h [expr {min($main_d, $inj_d) - 0.16}] [expr {max($main_d, $inj_d) + 0.16}] $ynhigh
    set yplow [low $ps_yb]
    foreach x [list $main_d $latch_d] {via1 $x $yplow}
    m2h [expr {min($main_d, $latch_d) - 0.16}] [expr {max($main_d, $latch_d) + 0.16}] $yplow
    via2 $latch_d $ynhigh
    via2 $latch_d $yplow
    m3v $latch_d [expr {$ynhigh - 0.165}] [expr {$yplow + 0.165}]
    via2 $latch_d [tap_track $out($half)]
    lappend tap_x($out($half)) $latch_d

    # gates across the channel: main pair to the input tap, latch pair to the other half
    set yng [gate_y nfet 1.5 [expr {$ns_top - 1.5}] top]
    set ypg [gate_y pfet 4 $ps_yb bottom]
    set main_g [{*}$X 0.54]
    set latch_g [{*}$X 1.62]
    set inj_g [{*}$X 2.70]
    m1v $main_g [expr {$yng - 0.115}] [expr {$ypg + 0.115}]
    via1 $main_g [tap_track $in($half)]
    lappend tap_x($in($half)) $main_g
    m1v $latch_g [expr {$yng - 0.115}] [expr {$ypg + 0.115}]
    via1 $latch_g [tap_track $latch($half)]
    lappend tap_x($latch($half)) $latch_g
    m1v $inj_g [expr {$yng - 0.115}] [track $inj($half)]
    via1 $inj_g [track $inj($half)]
  }
}

for {set k 0} {$k < 4} {incr k} {
  stage $k [expr {$xm0 + [lsearch $stage_order $k] * $slice}]
}

# Tap tracks, each as long as the longest, lengthened away from the nearer block edge
set length 0
for {set j 0} {$j < 8} {incr j} {
  set lo($j) [expr {[tcl::mathfunc::min {*}$tap_x($j)] - 0.3}]
  set hi($j) [expr {[tcl::mathfunc::max {*}$tap_x($j)] + 0.3}]
  set length [expr {max($length, $hi($j) - $lo($j))}]
}
for {set j 0} {$j < 8} {incr j} {
  if {$lo($j) + $length <= $x_vss_right - 0.6} {
    set hi($j) [expr {$lo($j) + $length}]
  } else {
    set lo($j) [expr {$hi($j) - $length}]
  }
  m2h $lo($j) $hi($j) [tap_track $j] 0.08
}

# Ports, in the schematic's order
set ports {injp injn ibias p0 p1 p2 p3 p4 p5 p6 p7 vdd vss}
proc port_label {name layer x1 y1 x2 y2 index} {
  box values [at $x1] [at $y1] [at $x2] [at $y2]
  label $name c $layer
  port make $index
}
port_label injn metal2 0.15 [expr {[track 0] - 0.08}] 0.45 [expr {[track 0] + 0.08}] 2
port_label injp metal2 0.15 [expr {[track 1] - 0.08}] 0.45 [expr {[track 1] + 0.08}] 1
port_label ibias metal3 [expr {$x_ibias - 0.165}] [expr {$top_rail - 0.6}] \
  [expr {$x_ibias + 0.165}] [expr {$top_rail - 0.2}] 3
for {set j 0} {$j < 8} {incr j} {
  set y [tap_track $j]
  port_label p$j metal2 [expr {$hi($j) - 0.3}] [expr {$y - 0.08}] $hi($j) [expr {$y + 0.08}] \
    [expr {4 + $j}]
}
port_label vdd metal1 0 $top_rail 0.6 [expr {$top_rail + 0.6}] 12
port_label vss metal1 0 0 0.6 0.6 13

# Move the layout to the origin
box values [at -1] [at -1] [at 50] [at 40]
select area
move w [iu 50]i
move s [iu 50]i
select clear

# Write the GDS before the save, which renames the cell after its path
cellname rename ilo_ring_draft ilo_ring
gds write $out/ilo_ring.gds
save $out/ilo_ring

# Fix the timestamp, so that a rebuild from the same script gives the same file
set path $out/ilo_ring.mag
set handle [open $path r]
set text [read $handle]
close $handle
regsub -line {^timestamp [0-9]+$} $text {timestamp 0} text
set handle [open $path w]
puts -nonewline $handle $text
close $handle
quit -noprompt
