set out_gds [lindex $argv end]
drc off
snap internal

# GEOMETRY
# Rows stack horizontal gates downwards; W runs across the column.
set pitch 3.0
array set track {L 0.225 I1 0.78 I2 1.26 I3 1.74 I4 2.22 R 2.775}

proc um {v} { return [expr {round($v * 200.0)}] }

proc rect {layer x0 y0 x1 y1} {
  box [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
      [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
  paint $layer
}

# x mirrored about the column centre, for right-hand pads
proc mx {side x} {
  global pitch
  if {$side eq "R"} { return [expr {$pitch - $x}] }
  return $x
}

proc hit {name net y} {
  global hits
  lappend hits($name,$net) $y
}

proc power {net} { return [expr {$net eq "vdd" || $net eq "vss"}] }

# VIA STACKS
# li to m1 to m2 at a track; supplies go on to the m3 band through via2
proc stack {name net y} {
  global track
  set x $track($name)
  rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
  # A margin pad runs along the track, to clear the next column's margin.
  if {$name eq "L" || $name eq "R"} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
  } else {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
  }
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  if {[power $net]} {
    rect m2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    global supply
    lappend supply $y
  } else {
    hit $name $net $y
  }
}

# Gate pad at a margin. mode via: via1 onto the margin track above the contact.
# mode line: m1 along the gate to an inner track.
proc pad {side yc net mode {to ""}} {
  rect poly [mx $side 0.09] [expr {$yc - 0.165}] [mx $side 0.36] [expr {$yc + 0.165}]
  rect pc [mx $side 0.14] [expr {$yc - 0.085}] [mx $side 0.31] [expr {$yc + 0.085}]
  global pitch
  if {$mode eq "via"} {
    set ym [expr {$yc + 0.17}]
    rect li [mx $side 0.14] [expr {$yc - 0.165}] [mx $side 0.31] [expr {$ym + 0.085}]
    rect mcon [mx $side 0.14] [expr {$ym - 0.085}] [mx $side 0.31] [expr {$ym + 0.085}]
    rect m1 [mx $side 0.095] [expr {$ym - 0.16}] [mx $side 0.355] [expr {$ym + 0.16}]
    rect via1 [mx $side 0.095] [expr {$ym - 0.13}] [mx $side 0.355] [expr {$ym + 0.13}]
    hit $side $net $ym
  } else {
    global track
    rect li [mx $side 0.06] [expr {$yc - 0.085}] [mx $side 0.48] [expr {$yc + 0.085}]
    rect mcon [mx $side 0.31] [expr {$yc - 0.085}] [mx $side 0.48] [expr {$yc + 0.085}]
    set xt $track($to)
    set xa [mx $side 0.25]
    set xb [expr {$xt < $xa ? $xt - 0.16 : $xt + 0.16}]
    rect m1 $xa [expr {$yc - 0.115}] $xb [expr {$yc + 0.115}]
    rect m1 [expr {$xt - 0.16}] [expr {$yc - 0.13}] [expr {$xt + 0.16}] [expr {$yc + 0.13}]
    rect via1 [expr {$xt - 0.13}] [expr {$yc - 0.13}] [expr {$xt + 0.13}] [expr {$yc + 0.13}]
    hit $to $net $yc
  }
}

# ROW OF FINGERS
# seq alternates strips and gates, from the top down.
#   strip: NET/TRACK,TRACK      li out to each track, vias up to m2 (or m3 for a supply)
#   gate:  NET:via:L|R          pad at the margin, via onto the margin track
#          NET:line:L|R:TRACK   pad at the margin, m1 along the gate to TRACK
#          NET:spine:L|R[:TRACK[:up|dn|GROUP]]
#                               neighbours with the same token share a spine and one
#                               pad, at their middle or past the row's top or bottom
#          NET:rail:up|dn       spine on the left to an m1 rail past the row end
#          NET:tie[:L|R]        dummy, tied to the outer strip through its own pad
proc row {kind ytop w l seq {h 0.29}} {
  global pitch track rails
  set x0 [expr {$pitch / 2.0 - $w / 2.0}]
  set x1 [expr {$pitch / 2.0 + $w / 2.0}]
  set diff [expr {$kind eq "n" ? "ndiff" : "pdiff"}]
  set cont [expr {$kind eq "n" ? "ndc" : "pdc"}]
  set y $ytop
  set strips {}
  set gates {}
  foreach token $seq {
    if {[string match *:* $token]} {
      set gy [expr {$y - $l}]
      lappend gates [list $gy $y {*}[split $token :]]
      rect $diff $x0 $gy $x1 $y
      set y $gy
    } else {
      set sy [expr {$y - $h}]
      lappend strips [list $sy $y {*}[split $token /]]
      rect $diff $x0 $sy $x1 $y
      set y $sy
    }
  }
  set ybot $y

  # strips
  foreach s $strips {
    lassign $s sy0 sy1 net where
    set yc [expr {($sy0 + $sy1) / 2.0}]
    rect $cont [expr {$x0 + 0.06}] [expr {$yc - 0.085}] [expr {$x1 - 0.06}] [expr {$yc + 0.085}]
    set la [expr {$x0 - 0.02}]
    set lb [expr {$x1 + 0.02}]
    foreach name [split $where ,] {
      if {$name eq ""} continue
      set la [expr {min($la, $track($name) - 0.085)}]
      set lb [expr {max($lb, $track($name) + 0.085)}]
    }
    rect li $la [expr {$yc - 0.085}] $lb [expr {$yc + 0.085}]
    foreach name [split $where ,] {
      if {$name ne ""} { stack $name $net $yc }
    }
  }

  # gates
  set n [llength $gates]
  for {set i 0} {$i < $n} {incr i} {
    lassign [lindex $gates $i] gy0 gy1 net mode side to
    set yc [expr {($gy0 + $gy1) / 2.0}]
    switch $mode {
      via - line {
        rect poly [mx $side 0.09] $gy0 [mx $side [expr {$side eq "L" ? $x1 + 0.13 : $pitch - $x0 + 0.13}]] $gy1
        pad $side $yc $net $mode $to
      }
      tie {
        if {$side eq ""} { set side R }
        set xe [expr {$side eq "R" ? $pitch - $x0 + 0.13 : $x1 + 0.13}]
        rect poly [mx $side $xe] $gy0 [mx $side 0.09] $gy1
        set outer [expr {$i == 0 ? [lindex $strips 0] : [lindex $strips end]}]
        set oy [expr {([lindex $outer 0] + [lindex $outer 1]) / 2.0}]
        rect poly [mx $side 0.09] [expr {$yc - 0.165}] [mx $side 0.36] [expr {$yc + 0.165}]
        rect pc [mx $side 0.31] [expr {$yc - 0.085}] [mx $side 0.14] [expr {$yc + 0.085}]
        set ly [expr {$oy > $yc ? $yc - 0.165 : $yc + 0.165}]
        rect li [mx $side 0.31] $ly [mx $side 0.14] $oy
        rect li [mx $side [expr {$pitch - $x1}]] [expr {$oy - 0.085}] [mx $side 0.14] [expr {$oy + 0.085}]
      }
      spine - rail {
        set xs [expr {$side eq "R" ? $pitch - 0.37 : 0.2}]
        set xe [expr {$side eq "R" ? $x0 - 0.13 : $x1 + 0.13}]
        if {$mode eq "rail"} { set xs 0.2; set xe [expr {$pitch - 0.2}] }
        rect poly $xs $gy0 $xe $gy1
      }
    }
  }

  # spines: runs of neighbouring gates with one net, one pad at the middle
  set i 0
  while {$i < $n} {
    lassign [lindex $gates $i] gy0 gy1 net mode side
    if {$mode ne "spine" && $mode ne "rail"} { incr i; continue }
    set j $i
    while {$j + 1 < $n && [lrange [lindex $gates [expr {$j + 1}]] 2 end] eq [lrange [lindex $gates $i] 2 end]} { incr j }
    set top [lindex $gates $i 1]
    set bot [lindex $gates $j 0]
    if {$mode eq "spine"} {
      lassign [lrange [lindex $gates $i] 5 6] to end
      set yc [expr {($top + $bot) / 2.0}]
      if {$end eq "up"} { set yc [expr {$ytop + 0.275}]; set top [expr {$yc + 0.165}] }
      if {$end eq "dn"} { set yc [expr {$ybot - 0.275}]; set bot [expr {$yc - 0.165}] }
      rect poly [mx $side 0.2] $bot [mx $side 0.37] $top
      pad $side $yc $net [expr {$to eq "" ? "via" : "line"}] $to
    } else {
      set gap [expr {$kind eq "n" ? 0.19 : 0.235}]
      if {$side eq "up"} {
        set pc0 [expr {$ytop + $gap}]
        set pc1 [expr {$pc0 + 0.17}]
        rect poly 0.2 $bot 0.37 [expr {$pc1 + 0.08}]
        rect li 0.14 [expr {$pc0 - 0.08}] 0.31 [expr {$pc1 + 0.17}]
        rect mcon 0.14 $pc1 0.31 [expr {$pc1 + 0.17}]
        rect m1 0 [expr {$pc1 - 0.03}] $pitch [expr {$pc1 + 0.27}]
        lappend rails [list $net [expr {$pc1 - 0.03}] [expr {$pc1 + 0.27}]]
      } else {
        set pc1 [expr {$ybot - $gap}]
        set pc0 [expr {$pc1 - 0.17}]
        rect poly 0.2 [expr {$pc0 - 0.08}] 0.37 $top
        rect li 0.14 [expr {$pc0 - 0.17}] 0.31 [expr {$pc1 + 0.08}]
        rect mcon 0.14 [expr {$pc0 - 0.17}] 0.31 $pc0
        rect m1 0 [expr {$pc0 - 0.27}] $pitch [expr {$pc0 + 0.03}]
        lappend rails [list $net [expr {$pc0 - 0.27}] [expr {$pc0 + 0.03}]]
      }
      rect poly 0.09 [expr {$pc0 - 0.08}] 0.36 [expr {$pc1 + 0.08}]
      rect pc 0.14 $pc0 0.31 $pc1
    }
    set i [expr {$j + 1}]
  }
  return $ybot
}

# TAPS
proc tap {kind ytop {names {I2 I3}}} {
  global pitch track
  set d [expr {$kind eq "n" ? "nsd" : "psd"}]
  set c [expr {$kind eq "n" ? "nsc" : "psc"}]
  set net [expr {$kind eq "n" ? "vdd" : "vss"}]
  set yc [expr {$ytop - 0.145}]
  rect $d 0.45 [expr {$ytop - 0.29}] [expr {$pitch - 0.45}] $ytop
  rect $c 0.57 [expr {$yc - 0.085}] [expr {$pitch - 0.57}] [expr {$yc + 0.085}]
  set la 0.43
  set lb [expr {$pitch - 0.43}]
  foreach name $names {
    set la [expr {min($la, $track($name) - 0.085)}]
    set lb [expr {max($lb, $track($name) + 0.085)}]
  }
  rect li $la [expr {$yc - 0.085}] $lb [expr {$yc + 0.085}]
  foreach name $names { stack $name $net $yc }
  return [expr {$ytop - 0.29}]
}

# via1 from an m1 rail up to a track
proc railvia {name net y} {
  global track
  set x $track($name)
  rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
  hit $name $net $y
}

# m3 band over the supply vias drawn since the last band
proc band {net} {
  global supply pitch bands
  set ys [lsort -real $supply]
  set y0 [expr {[lindex $ys 0] - 0.25}]
  set y1 [expr {[lindex $ys end] + 0.25}]
  rect m3 0 $y0 $pitch $y1
  lappend bands $net $y0 $y1
  set supply {}
}

# repeat a list n times
proc times {n items} {
  set out {}
  for {set i 0} {$i < $n} {incr i} { lappend out {*}$items }
  return $out
}

# SENSE COLUMN
# From the top: precharge, tail, input pair, NMOS latch, then the PMOS half of
# the amplifier and output latch, the NMOS half of the latch, the rest of the PMOS.
proc column {} {
  global pitch bands supply rails
  set rails {}
  set bands {}
  set supply {}
  set top 0.0
  set y -0.8

  # precharge
  set well_top [expr {$y + 0.5}]
  set y [row p $y 0.42 0.15 {blb/R pre_n:rail:up vdd/I2,I3 pre_n:rail:up bl/L pre_n:rail:up vdd/I2,I3 pre_n:rail:up blb/R}]
  set y [expr {$y - 1.0}]
  set y [row p $y 0.42 0.15 {bl/L pre_n:rail:up blb/R}]
  foreach r $rails {
    lassign $r net y0 y1
    foreach name {I1 I4} { railvia $name $net [expr {($y0 + $y1) / 2.0}] }
  }
  set y [tap n [expr {$y - 0.35}]]
  rect nwell 0 [expr {$y - 0.2}] $pitch $well_top
  band vdd
  set y [expr {$y - 0.95}]

  # tail
  set y [row n $y 1.5 0.15 {vss/I1,I4 se:rail:up T/I2,I3 se:rail:up vss/I1,I4}]
  set y [expr {$y - 0.3}]

  # input pair, 8 fingers of 2 um a side, ABBA with a dummy at each end
  set a {bl:spine:L pA/I1 bl:spine:L T/I2,I3}
  set b {blb:spine:R::upper pB/I4 blb:spine:R::upper T/I2,I3}
  set c {blb:spine:R::lower pB/I4 blb:spine:R::lower T/I2,I3}
  set y [row n $y 2.0 0.35 [list T/I2,I3 T:tie T/I2,I3 {*}[times 2 $a] {*}[times 2 $b] {*}[times 2 $c] {*}[times 2 $a] T:tie T/I2,I3]]
  set y [expr {$y - 0.3}]

  # NMOS latch, ABBA in four diffusions, mirrored about the middle gap. The
  # outer two end in dummies on pA and the inner two in dummies on pB, so both
  # pair nodes carry two. The gate contacts sit in the outer gaps, so out and
  # outb run on I2 and I3 with mirrored neighbours, and no column's output
  # runs beside another's.
  set y [row n $y 1.25 0.15 {pA/I1 pA:tie pA/I1 out:spine:L:I2:dn outb/I3 out:spine:L:I2:dn pA/I1}]
  set y [expr {$y - 1.1}]
  set y [row n $y 1.25 0.15 {pB/I4 outb:spine:R:I3:up out/I2 outb:spine:R:I3:up pB/I4 pB:tie:L pB/I4}]
  set y [expr {$y - 0.55}]
  set y [row n $y 1.25 0.15 {pB/I4 pB:tie:L pB/I4 outb:spine:R:I3:dn out/I2 outb:spine:R:I3:dn pB/I4}]
  set y [expr {$y - 1.1}]
  set y [row n $y 1.25 0.15 {pA/I1 out:spine:L:I2:up outb/I3 out:spine:L:I2:up pA/I1 pA:tie pA/I1}]

  # Space for the 1.2 um that the 0.15 um latch gates gave back, so that the
  # se rails below still pass between the driver's gate_b wires.
  set y [expr {$y - 1.2}]
  set y [tap p [expr {$y - 0.35}] {L R}]
  band vss
  set y [expr {$y - 1.0}]

  # amplifier PMOS and output latch inverters
  set well_top [expr {$y + 0.75}]
  set y [row p $y 0.42 0.15 {vdd/L,R se:rail:up pA/I1 se:rail:up vdd/L,R se:rail:up pB/I4 se:rail:up vdd/L,R}]
  set y [expr {$y - 1.0}]
  set y [row p $y 0.42 0.15 {vdd/L,R se:rail:up outb/I3 se:rail:up vdd/L,R se:rail:up out/I2 se:rail:up vdd/L,R}]
  set y [expr {$y - 0.3}]
  set y [row p $y 1.0 0.15 {outb/I3 out:line:L:I2 vdd/L,R outb:line:R:I3 out/I2} 0.7]
  set y [expr {$y - 0.3}]
  set y [row p $y 1.0 0.15 {
    vdd/L,R outb:line:R:I3 set/I1 outb:line:R:I3 vdd/L,R out:line:L:I2 reset/I4 out:line:L:I2 vdd/L,R} 0.7]
  set y [tap n [expr {$y - 0.35}] {L R}]
  rect nwell 0 [expr {$y - 0.2}] $pitch $well_top
  band vdd
  set y [expr {$y - 0.95}]

  # output latch NMOS
  set y [tap p $y {L R}]
  set y [expr {$y - 0.35}]
  set y [row n $y 1.0 0.15 {set/I1 outb:line:R:I3 vss/L,R out:line:L:I2 reset/I4} 0.7]
  set y [expr {$y - 0.3}]
  set y [row n $y 2.0 0.15 {state_b/I2 set:line:L:I1 vss/L,R reset:line:R:I4 state/I3} 0.7]
  set y [expr {$y - 0.3}]
  set y [row n $y 0.42 0.15 {state_b/I2 state:line:L:I3 vss/L,R state_b:line:R:I2 state/I3} 0.7]
  set y [expr {$y - 0.3}]
  set y [row n $y 0.5 0.15 {
    vss/R state_b:line:L:I2 q/L state_b:line:L:I2 vss/R reset:line:R:I4 q/L
    reset:line:R:I4 vss/R reset:line:R:I4 q/L} 0.7]
  band vss
  set y [expr {$y - 0.95}]

  # output latch PMOS
  set well_top [expr {$y + 0.5}]
  set y [row p $y 0.5 0.15 {
    state_b/I2 set:line:L:I1 sa/ state:line:R:I3 vdd/R state_b:line:L:I2 sb/
    reset:line:R:I4 state/I3} 0.7]
  set y [expr {$y - 0.3}]
  set q {vdd/R reset:line:R:I4 sq/I3 state_b:line:L:I2 q/L state_b:line:L:I2 sq/I3 reset:line:R:I4}
  set y [row p $y 0.75 0.15 [list {*}[times 2 $q] vdd/R] 0.7]
  set y [tap n [expr {$y - 0.35}]]
  set bottom [expr {$y - 0.5}]
  rect nwell 0 [expr {$y - 0.2}] $pitch $well_top
  band vdd

  # ports reach the edges
  hit L bl $top
  hit R blb $top
  hit L q $bottom
  tracks {bl blb pA pB out outb set reset}
  return [list $top $bottom]
}

# m2 along every track between the first and the last via of each net.
# The two nets of a mirrored pair run the same length, so each sees the same
# neighbours.
proc tracks {{mirrored {}}} {
  global hits track
  foreach {a b} $mirrored {
    set ka [lindex [array names hits *,$a] 0]
    set kb [lindex [array names hits *,$b] 0]
    set ys [lsort -real [concat $hits($ka) $hits($kb)]]
    lappend hits($ka) [lindex $ys 0] [lindex $ys end]
    lappend hits($kb) [lindex $ys 0] [lindex $ys end]
  }
  foreach key [lsort [array names hits]] {
    lassign [split $key ,] name net
    set ys [lsort -real $hits($key)]
    set x $track($name)
    rect m2 [expr {$x - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {$x + 0.13}] [expr {[lindex $ys end] + 0.16}]
  }
  array unset hits
}

# SE DRIVER
# A wider column: NAND3 at the top, then the three inverters. se leaves on I2,
# which runs on to both se rails of the sense columns.
proc driver {} {
  global pitch track bands supply rails
  set rails {}
  set bands {}
  set supply {}
  set pitch 4.5
  array set track {L 0.225 I1 0.78 I2 1.26 I3 1.74 I4 2.22 I5 2.70 I6 3.18 I7 3.66 R 4.275}
  set y -4.45

  # NAND3 NMOS stack
  set y [row n $y 2.5 0.15 {gate_b/I3 se_in:via:L s1/ ren:via:R s2/ act:line:L:I1 vss/I6,I7} 0.7]
  set y [tap p [expr {$y - 0.35}] {I6 I7}]
  band vss
  set y [expr {$y - 0.95}]

  # PMOS
  set well_top [expr {$y + 0.5}]
  set y [tap n $y {I6 I7}]
  set y [expr {$y - 0.35}]
  set y [row p $y 2.0 0.15 {vdd/I6,I7 se_in:via:L gate_b/I3 ren:via:R vdd/I6,I7 act:line:L:I1 gate_b/I3} 0.7]
  set y [expr {$y - 0.3}]
  set y [row p $y 2.5 0.15 {vdd/I6,I7 gate_b:spine:L:I3 c1/I4 gate_b:spine:L:I3 vdd/I6,I7}]
  set y [expr {$y - 0.3}]
  set y [row p $y 2.5 0.15 [list {*}[times 2 {vdd/I6,I7 c1:spine:L:I4 c2/I5 c1:spine:L:I4}] vdd/I6,I7]]
  set y [expr {$y - 0.3}]
  set y [row p $y 1.7 0.15 [list {*}[times 6 {vdd/I6,I7 c2:spine:L:I5 se/I1,I2 c2:spine:L:I5}] vdd/I6,I7]]
  set y [tap n [expr {$y - 0.35}] {I6 I7}]
  rect nwell 0 [expr {$y - 0.2}] $pitch $well_top
  band vdd
  # 0.3 more than the other bands, so that the NMOS rows clear the columns' se rail
  set y [expr {$y - 1.25}]

  # NMOS
  set y [tap p $y {I6 I7}]
  set y [expr {$y - 0.35}]
  set y [row n $y 0.85 0.15 [list {*}[times 6 {vss/I6,I7 c2:spine:L:I5 se/I1,I2 c2:spine:L:I5}] vss/I6,I7]]
  set y [expr {$y - 0.3}]
  set y [row n $y 2.5 0.15 {vss/I6,I7 c1:spine:L:I4 c2/I5 c1:spine:L:I4 vss/I6,I7}]
  set y [expr {$y - 0.3}]
  set y [row n $y 1.25 0.15 {vss/I6,I7 gate_b:spine:L:I3 c1/I4 gate_b:spine:L:I3 vss/I6,I7}]
  band vss

  hit L se_in 0.0
  hit R ren 0.0
  hit I1 act 0.0
  set bottom [expr {$y - 0.5}]
  tracks
  set pitch 3.0
  array set track {L 0.225 I1 0.78 I2 1.26 I3 1.74 I4 2.22 R 2.775}
  return $bottom
}

# LABELS
proc port {name layer x y} {
  rect $layer [expr {$x - 0.07}] [expr {$y - 0.07}] [expr {$x + 0.07}] [expr {$y + 0.07}]
  box [um $x] [um $y] [um $x] [um $y]
  label $name c $layer
}

# SLICE
load rs_column
lassign [column] top bottom
set column_rails $rails
set column_bands $bands
load rs_se_drv
driver
set driver_bands $bands

load rs_slice
set columns 4
set drv_x [expr {$columns * $pitch + 0.4}]
set drv_w 4.5
set right [expr {$drv_x + $drv_w}]
for {set i 0} {$i < $columns} {incr i} {
  getcell rs_column child 0 0 parent [um [expr {$i * $pitch}]] 0
}
getcell rs_se_drv child 0 0 parent [um $drv_x] 0

# se rails of the columns run on to the driver's output track
set trunk [expr {$drv_x + 1.26}]
set ys {}
foreach r $column_rails {
  lassign $r net y0 y1
  if {$net ne "se"} continue
  set yc [expr {($y0 + $y1) / 2.0}]
  rect m1 [expr {$columns * $pitch}] $y0 [expr {$trunk + 0.16}] $y1
  rect via1 [expr {$trunk - 0.13}] [expr {$yc - 0.13}] [expr {$trunk + 0.13}] [expr {$yc + 0.13}]
  lappend ys $yc
}
set ys [lsort -real $ys]
rect m2 [expr {$trunk - 0.13}] [expr {[lindex $ys 0] - 0.16}] [expr {$trunk + 0.13}] [expr {[lindex $ys end] + 0.16}]

# supply straps on m4, joined by an m4 rail at each end
proc strap {net x0 x1 y0 y1 bandlist} {
  rect m4 $x0 $y0 $x1 $y1
  foreach {n b0 b1} $bandlist {
    if {$n eq $net} { rect via3 [expr {$x0 + 0.15}] [expr {$b0 + 0.1}] [expr {$x1 - 0.15}] [expr {$b1 - 0.1}] }
  }
}
set vdd_rail [list 0.5 1.7]
set vss_rail [list [expr {$bottom - 1.7}] [expr {$bottom - 0.5}]]
for {set i 0} {$i < $columns} {incr i} {
  set x [expr {$i * $pitch}]
  strap vdd [expr {$x + 0.15}] [expr {$x + 1.35}] [expr {$bottom - 0.2}] 1.7 $column_bands
  strap vss [expr {$x + 1.65}] [expr {$x + 2.85}] [lindex $vss_rail 0] 0.2 $column_bands
}
set db {}
foreach {n b0 b1} $driver_bands { lappend db $n $b0 $b1 }
strap vdd [expr {$drv_x + 0.15}] [expr {$drv_x + 1.35}] [expr {$bottom - 0.2}] 1.7 $db
strap vss [expr {$drv_x + 2.85}] [expr {$drv_x + 4.05}] [lindex $vss_rail 0] 0.2 $db
rect m4 0 [lindex $vdd_rail 0] $right [lindex $vdd_rail 1]
rect m4 0 [lindex $vss_rail 0] $right [lindex $vss_rail 1]

# ports
for {set i 0} {$i < $columns} {incr i} {
  set x [expr {$i * $pitch}]
  port bl$i m2 [expr {$x + 0.225}] 0.0
  port blb$i m2 [expr {$x + 2.775}] 0.0
  port q$i m2 [expr {$x + 0.225}] $bottom
}
foreach r $column_rails {
  lassign $r net y0 y1
  if {$net eq "pre_n"} { set pre_y [expr {($y0 + $y1) / 2.0}] }
}
port pre_n m1 0.3 $pre_y
port se m2 $trunk [expr {[lindex $ys 0] + 0.5}]
port se_in m2 [expr {$drv_x + 0.225}] 0.0
port ren m2 [expr {$drv_x + 4.275}] 0.0
port act m2 [expr {$drv_x + 0.78}] 0.0
port vdd m4 1.0 1.1
port vss m4 1.0 [expr {$bottom - 1.1}]

# OUTPUT
select top cell
gds write $out_gds
quit -noprompt
