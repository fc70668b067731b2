set out_dir [lindex $argv end]
drc off
snap internal

# GEOMETRY
# Depth d runs down from the top edge. The bitline contacts sit on the top
# edge and the n-well tap and vdd rail on the bottom edge, so rows mirrored
# about either edge share them; drawn alone, the cell overhangs its pitch there.
set pitch 3.0
set height 3.825

proc um {v} { return [expr {round($v * 200.0)}] }

# Rows of layer x0 d0 x1 d1, with x mirrored about the cell centre on side R.
proc shapes {side rows} {
  global pitch height
  foreach {layer x0 d0 x1 d1} $rows {
    if {$side eq "R"} {
      set x0 [expr {$pitch - $x0}]
      set x1 [expr {$pitch - $x1}]
    }
    box [um [expr {min($x0, $x1)}]] [um [expr {$height - max($d0, $d1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {$height - min($d0, $d1)}]]
    paint $layer
  }
}

proc label_at {name layer x d} {
  global height
  set y [um [expr {$height - $d}]]
  box [um $x] $y [um $x] $y
  label $name c $layer
}

# HALF CELL
# Access device, pull-down and pull-up with their strips, drawn on the left
# and mirrored onto the right.
proc half {side} {
  # n column: bitline strip, access gate, storage strip, pull-down, vss strip
  shapes $side {
    ndiff 0.315 -0.145 0.735 2.285
    ndc   0.375 -0.085 0.675 0.085
    ndc   0.375 1.605  0.675 1.775
    ndc   0.355 2.05   0.525 2.22
  }

  # p tap butted below the vss strip
  shapes $side {
    psd  0.315 2.285 0.735 2.68
    psc  0.355 2.39  0.525 2.56
    li   0.355 1.97  0.525 2.64
    mcon 0.355 2.155 0.525 2.325
  }

  # pull-down gate, its stem down to the pull-up gate, and the pull-up gate
  shapes $side {
    poly 0.185 1.835 1.35  1.985
    poly 1.05  1.985 1.35  2.86
    poly 0.655 2.86  1.355 3.54
  }

  # storage node: strip, down the inner track to the pull-up drain
  shapes $side {
    li  0.295 1.605 0.865 1.775
    li  0.695 1.605 0.865 3.285
    li  0.345 3.115 0.865 3.285
    pdc 0.425 3.115 0.595 3.285
  }
}

# bitline strip to its m2 track
proc bitline {side} {
  global height
  shapes $side "
    li   0.14  -0.085 0.755 0.085
    mcon 0.14  -0.085 0.31  0.085
    m1   0.095 -0.16  0.355 0.16
    via1 0.095 -0.13  0.355 0.13
    m2   0.095 -0.16  0.355 $height
  "
}

proc cell {replica} {
  global pitch height

  half L
  half R

  # wordline: poly access gates across both columns, strapped in m1
  shapes L "
    poly 0.185 0.145 2.815  1.545
    pc   1.415 0.76  1.585  0.93
    li   1.415 0.68  1.585  1.01
    mcon 1.415 0.76  1.585  0.93
    m1   0     0.70  $pitch 0.99
  "

  # Each storage node reaches the far gate stem on its own level, so the two
  # cross links never meet: q at 2.2 on the right stem, qb at 2.54 on the left.
  shapes L {
    li 0.695 2.115 1.965 2.285
    pc 1.715 2.115 1.885 2.285
    li 1.035 2.455 2.305 2.625
    pc 1.115 2.455 1.285 2.625
  }

  # shared pull-up source, n-well tap on the bottom edge
  shapes L "
    pdiff 0.365 2.99  2.635  3.41
    pdc   1.415 3.115 1.585  3.285
    nsd   1.2   3.68  1.8    3.97
    nsc   1.415 3.74  1.585  3.91
    li    1.415 3.035 1.585  3.99
    mcon  1.415 3.74  1.585  3.91
    nwell 0     2.81  $pitch [expr {$height + 0.325}]
  "

  # supply rails
  shapes L "
    m1 0 2.095 $pitch 2.385
    m1 0 3.58  $pitch 4.07
  "

  bitline L
  if {$replica} {
    # qb and the right access device's drain on vdd
    shapes L {
      li   2.135 -0.085 2.305 1.775
      li   2.245 -0.085 2.86  0.085
      li   2.405 3.115  2.575 3.99
      mcon 2.405 3.74   2.575 3.91
    }

    # The wordline also runs down the free bitline track, so that a column
    # of replica cells shares one wordline.
    shapes L "
      via1 2.645 0.715 2.905 0.975
      m2   2.645 0     2.905 $height
    "
    label_at rbl m2 0.225 1.2
  } else {
    bitline R
    label_at bl m2 0.225 1.2
    label_at blb m2 2.775 1.2
    label_at qb li 2.22 1.9
  }
  label_at q li 0.78 1.9
  label_at wl m1 0.6 0.845
  label_at vss m1 1.0 2.24
  label_at vdd m1 0.6 3.825

  # abutment box: the pitch, written as the boundary layer
  property FIXED_BBOX "0 0 [um $pitch] [um $height]"
}

# OUTPUT
foreach {name replica} {rs_bitcell 0 rs_replica_cell 1} {
  load $name
  cell $replica
  select top cell
  gds write [file join $out_dir $name.gds]
}
quit -noprompt
