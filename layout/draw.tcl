# Drawing procedures of the layout scripts

# Convert um to Magic's internal units
proc um {value} { return [expr {round($value * 200)}] }

# Paint one rectangle
proc rect {layer x1 y1 x2 y2} {
  box values [um [expr {min($x1,$x2)}]] [um [expr {min($y1,$y2)}]] \
      [um [expr {max($x1,$x2)}]] [um [expr {max($y1,$y2)}]]
  paint $layer
}

# Drop vias with the enclosures the rules ask for
proc via1 {x y} {
  rect metal1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
  rect metal2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
  rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}
proc via2 {x y} { rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}] }
proc via3 {x y} {
  rect metal3 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
  rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
  rect metal4 [expr {$x-0.3}] [expr {$y-0.3}] [expr {$x+0.3}] [expr {$y+0.3}]
}

# Note a via on a channel track. Each track is drawn at the end from its first via to its
# last. A segment is named by its net, with .l or .r where one net runs twice on one height.
proc tap {y name x} {
  global taps
  lappend taps([format %.3f $y]|$name) $x
}

# Run a metal3 trunk with a via2 onto each listed track (segment, height) and plain metal3
# to each extra end
proc trunk {x taplist {ends {}} {width 0.4}} {
  set ys $ends
  foreach {name y} $taplist {
    via2 $x $y
    tap $y $name $x
    lappend ys $y
  }
  set top [tcl::mathfunc::max {*}$ys]
  set bottom [tcl::mathfunc::min {*}$ys]
  rect metal3 [expr {$x-$width/2}] [expr {$bottom-0.2}] [expr {$x+$width/2}] [expr {$top+0.2}]
}

# Place a MOS by its diffusion centre and wire it to the channel tracks in gatetracks and
# striptracks. The gate leaves towards its track and the even and odd strips leave the
# other way. Fingers under 0.5 um are drawn as single devices, because the generator then
# alternates gate contacts between top and bottom. A tie puts metal1 on the left or right
# guard ring side and takes it to a track.
proc fet {kind name cx cy w l nf gate even odd {gx 0} {tie ""} {tienet ""}} {
  global gatetracks striptracks
  set pitch [expr {$l + 0.29}]
  set hx [expr {$nf * $pitch / 2.0 + 0.57}]

  # Take the ring and contact offsets from the generator: ring to diffusion on the gate
  # side and on the open side, and diffusion to gate contact
  set gatey [dict get $gatetracks $gate]
  set up [expr {$gatey > $cy}]
  set side [expr {$kind eq "n" ? 0.785 : 0.83}]
  set open [expr {$kind eq "n" ? 0.475 : 0.48}]
  set pad [expr {$kind eq "n" ? 0.16 : 0.205}]
  set dir [expr {$up ? 1 : -1}]
  set lly [expr {$cy - $w / 2.0 - ($up ? $open : $side)}]
  set options [list w $w l $l nf $nf topc $up botc [expr {!$up}]]
  if {$tie eq "l"} { lappend options viagl 100 }
  if {$tie eq "r"} { lappend options viagr 100 }
  box values [um [expr {$cx-$hx}]] [um $lly] [um [expr {$cx-$hx}]] [um $lly]
  magic::gencell sky130::sky130_fd_pr__${kind}fet_01v8 $name {*}$options

  # Join the gate contacts and rise to the gate track
  set edge [expr {$cy + $dir * $w / 2.0}]
  set p1 [expr {$edge + $dir * $pad}]
  set p2 [expr {$edge + $dir * ($pad + 0.23)}]
  set g0 [expr {$cx - ($nf - 1) * $pitch / 2.0 - 0.115}]
  set g1 [expr {$cx + ($nf - 1) * $pitch / 2.0 + 0.115}]
  rect metal1 $g0 $p1 $g1 $p2
  set rx [expr {$cx + $gx}]
  rect metal1 [expr {$rx-0.115}] $p1 [expr {$rx+0.115}] [expr {$gatey+0.16*$dir}]
  via1 $rx $gatey
  tap $gatey $gate $rx

  # Run each strip to its track
  set far [expr {$cy - $dir * $w / 2.0}]
  for {set k 0} {$k <= $nf} {incr k} {
    set x [expr {$cx + ($k - $nf / 2.0) * $pitch}]
    set net [expr {$k % 2 ? $odd : $even}]
    set y [dict get $striptracks $net]
    rect metal1 [expr {$x-0.115}] $far [expr {$x+0.115}] [expr {$y-0.16*$dir}]
    via1 $x $y
    tap $y $net $x
  }

  # Tie the ring
  if {$tie ne ""} {
    set x [expr {$tie eq "l" ? $cx - $hx : $cx + $hx}]
    set y [dict get [dict merge $gatetracks $striptracks] $tienet]
    set ringy [expr {$lly + ($w + $side + $open) / 2.0}]
    rect metal1 [expr {$x-0.115}] $ringy [expr {$x+0.115}] [expr {$y+0.16*($y > $ringy ? 1 : -1)}]
    via1 $x $y
    tap $y $tienet $x
  }
}

# Place a row half outwards from x0 (sign -1 left, +1 right), 0.5 um between guard rings.
# Entries are: name w l nf gate even odd. Diffusions share their bottom or top edge at y.
# Rings of unequal devices must not touch, because their tap contacts would clash.
proc half {kind align y x0 sign entries {ties {}}} {
  set x $x0
  foreach {name w l nf gate even odd} $entries {
    set hx [expr {$nf * ($l + 0.29) / 2.0 + 0.57}]
    set cx [expr {$x + $sign * $hx}]
    set cy [expr {$align eq "bottom" ? $y + $w / 2.0 : $y - $w / 2.0}]
    set tie ""
    if {[dict exists $ties $name]} { set tie [dict get $ties $name] }
    fet $kind $name $cx $cy $w $l $nf $gate $even $odd 0 {*}$tie
    set x [expr {$cx + $sign * ($hx + 0.5)}]
  }
}

# Build a channel table from its track heights, top down and 0.7 um apart, each holding
# one or more segments
proc channel {top levels} {
  set table {}
  set y $top
  foreach level $levels {
    foreach name $level { dict set table $name $y }
    set y [expr {$y - 0.7}]
  }
  return $table
}

# Find the lowest track of a channel
proc lowest {table} { return [tcl::mathfunc::min {*}[dict values $table]] }

# Label a track at its right end, clear of the last via
proc pin {name table} {
  global ends
  set y [format %.3f [dict get $table $name]]
  set x [expr {$ends($name|$y) - 0.1}]
  box values [um $x] [um $y] [um $x] [um $y]
  label $name c metal2
  port make
}
