# Sampling network layout

drc off
snap internal
load sc_network
puts "sc_network: drawing"

# Take the shared drawing procedures
source layout/draw.tcl

# Drop a via from metal4 to metal5
proc via4 {x y} {
  rect metal4 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
  rect via4 [expr {$x-0.6}] [expr {$y-0.6}] [expr {$x+0.6}] [expr {$y+0.6}]
  rect metal5 [expr {$x-0.8}] [expr {$y-0.8}] [expr {$x+0.8}] [expr {$y+0.8}]
}

# Place a row outwards from x0 (sign -1 left, +1 right). Entries are: name w l nf gate inner
# outer, where inner and outer are the strips nearer and farther from x0. Ties are
# name {in|out net}.
proc row {kind align y x0 sign entries {ties {}}} {
  set placed {}
  foreach {name w l nf gate inner outer} $entries {
    if {$sign > 0} {
      lappend placed $name $w $l $nf $gate $inner $outer
    } else {
      lappend placed $name $w $l $nf $gate $outer $inner
    }
  }
  set sides {}
  foreach {name tie} $ties {
    lassign $tie side net
    dict set sides $name [list [expr {($side eq "out") == ($sign > 0) ? "r" : "l"}] $net]
  }
  half $kind $align $y $x0 $sign $placed $sides
}

# Place a MIM capacitor whose bottom plate spans local x from lx, mirrored with the tile
proc tmim {name ox mx lx y w l} {
  set width [expr {$w + 1.86}]
  set x [expr {$mx > 0 ? $ox + $lx : $ox - $lx - $width}]
  box values [um $x] [um $y] [um $x] [um $y]
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
  if {$mx < 0} {
    select cell $name
    sideways
    select clear
  }
}

# Draw one bootstrapped switch. The tile grows from ox in direction mx (+1 right, -1 left)
# and down from its top track ty, with a bootstrap capacitor of cbw square. ext maps each
# port (a b vss vdd on on_b) to its bus name and height below the tile.
proc bootsw {tile ox ty mx wsw cbw ext} {
  global gatetracks striptracks
  set p $tile.
  set X [list apply {{ox mx lx} { expr {$ox + $mx * $lx} }} $ox $mx]

  # Lay out the channels: PMOS gates, PMOS strips with NMOS gates, NMOS strips
  set T [channel $ty [list ${p}on ${p}on_b ${p}n1 ${p}x ${p}g]]
  set yP [expr {[lowest $T] - 1.73}]
  set M [channel [expr {$yP - 1 - 1.38}] [list ${p}top ${p}vdd ${p}g ${p}n1 ${p}late ${p}x \
    ${p}on_b ${p}on]]
  set yN [expr {[lowest $M] - 1.685}]
  set B [channel [expr {$yN - 2 - 1.375}] [list ${p}a ${p}b ${p}bot ${p}x ${p}vss ${p}late \
    ${p}n1 ${p}mid ${p}g ${p}vdd]]

  # Place the PMOS, the boosted pair in a well on top and the rest in a well on vdd. They
  # sit half an NMOS pitch over, so that no PMOS strip lines up with an NMOS gate riser in
  # the channel they share.
  set gatetracks $T
  set striptracks $M
  row p top $yP [{*}$X 1.04] $mx [list \
    ${p}pass 1 0.25 1 ${p}x ${p}g ${p}top \
    ${p}chg 1 0.25 1 ${p}g ${p}top ${p}vdd] [list ${p}pass [list in ${p}top]]
  row p top $yP [{*}$X 6.9] $mx [list \
    ${p}d1p 1 0.25 1 ${p}on_b ${p}n1 ${p}vdd \
    ${p}d2p 1 0.15 1 ${p}n1 ${p}vdd ${p}late \
    ${p}off 0.42 0.25 1 ${p}on ${p}vdd ${p}x] [list ${p}off [list out ${p}vdd]]

  # Place the NMOS
  set gatetracks $M
  set striptracks $B
  row n top $yN $ox $mx [list \
    ${p}sw $wsw 0.15 1 ${p}g ${p}a ${p}b \
    ${p}in 1 0.15 1 ${p}g ${p}a ${p}bot \
    ${p}track 0.42 0.15 1 ${p}g ${p}bot ${p}x \
    ${p}start 0.42 0.15 1 ${p}on ${p}x ${p}bot \
    ${p}bot 1 0.15 1 ${p}on_b ${p}bot ${p}vss \
    ${p}botlate 2 0.15 1 ${p}late ${p}vss ${p}bot \
    ${p}d2n 1 0.15 1 ${p}n1 ${p}vss ${p}late \
    ${p}d1n 0.42 0.15 1 ${p}on_b ${p}vss ${p}n1 \
    ${p}dis 1 0.15 1 ${p}on_b ${p}vss ${p}mid \
    ${p}hold 0.42 0.15 1 ${p}g ${p}mid ${p}vdd \
    ${p}prot 1 0.15 1 ${p}vdd ${p}mid ${p}g] [list ${p}bot [list out ${p}vss]]

  # Place the bootstrap capacitor and the two small loads in a column beside the PMOS
  set cbtop [expr {$ty + 0.3}]
  set cbbot [expr {$cbtop - $cbw - 0.4}]
  set cn1bot [expr {$cbbot - 1.5 - 2.4}]
  set cmidbot [expr {$cn1bot - 1.5 - 2.4}]
  tmim ${p}cb $ox $mx 11.0 $cbbot $cbw $cbw
  tmim ${p}cn1 $ox $mx 11.0 $cn1bot 2 2
  tmim ${p}cmid $ox $mx 11.0 $cmidbot 2 2

  # Join the channels with trunks and reach the capacitors
  foreach {net lx} {g 0.5 x 1.2 n1 1.9} {
    trunk [{*}$X $lx] [list $p$net [dict get $T $p$net] $p$net [dict get $M $p$net] \
      $p$net [dict get $B $p$net]]
  }
  trunk [{*}$X 4.0] [list ${p}late [dict get $M ${p}late] ${p}late [dict get $B ${p}late]]
  trunk [{*}$X 7.5] [list ${p}mid [dict get $B ${p}mid]] [list [expr {$cmidbot + 1.2}]]
  trunk [{*}$X 8.2] [list ${p}top [dict get $M ${p}top]] [list [expr {$cbbot + $cbw / 2 + 0.2}]]
  trunk [{*}$X 8.9] [list ${p}bot [dict get $B ${p}bot]] [list [expr {$cbbot + 2.0}]]
  rect metal3 [{*}$X 8.7] [expr {$cbbot + 1.7}] [{*}$X 11.2] [expr {$cbbot + 2.3}]
  foreach {lx y lx2} [list 1.9 [expr {$cn1bot + 1.2}] 11.8 7.5 [expr {$cmidbot + 1.2}] 11.8 \
      8.2 [expr {$cbbot + $cbw / 2 + 0.2}] 12.0] {
    rect via3 [expr {[{*}$X $lx]-0.16}] [expr {$y-0.16}] [expr {[{*}$X $lx]+0.16}] [expr {$y+0.16}]
    rect metal4 [expr {[{*}$X $lx]-0.3}] [expr {$y-0.3}] [expr {[{*}$X $lx]+0.3}] [expr {$y+0.3}]
    rect metal4 [{*}$X $lx] [expr {$y - 0.2}] [{*}$X $lx2] [expr {$y + 0.2}]
  }
  trunk [{*}$X 12.0] [list ${p}vss [dict get $B ${p}vss]] [list [expr {$cn1bot + 1.2}]]

  # Take the ports down to their buses
  foreach {net lx channel} [list on 3.3 T on_b 2.6 T vdd 4.7 M a 5.4 B b 6.1 B vss 6.8 B] {
    lassign [dict get $ext $net] bus y
    set table [set $channel]
    set x [{*}$X $lx]
    set taplist [list $p$net [dict get $table $p$net] $bus $y]
    if {$net eq "on" || $net eq "on_b"} { lappend taplist $p$net [dict get $M $p$net] }
    if {$net eq "vdd"} { lappend taplist $p$net [dict get $B $p$net] }
    trunk $x $taplist
  }
}

# Draw a transmission gate as a PMOS row over an NMOS row of nu single-finger units, the
# strips of both meeting on the tracks between them. Returns the three channel tables.
# The kit's generator alternates the gate contacts of short multi-finger devices, so wide
# devices are split into units.
proc tgate {tile ox ty mx wn wp nu {names {}}} {
  global gatetracks striptracks
  set p $tile.
  foreach net {a b on on_b vdd vss} {
    set $net [expr {[dict exists $names $net] ? [dict get $names $net] : "$p$net"}]
  }
  set T [channel $ty [list $on_b $vdd]]
  set yP [expr {[lowest $T] - 1.73}]
  set M [channel [expr {$yP - $wp - 1.38}] [list $a $b]]
  set yN [expr {[lowest $M] - 1.375}]
  set B [channel [expr {$yN - $wn - 1.685}] [list $vss $on]]

  set prow {}
  set nrow {}
  for {set k 0} {$k < $nu} {incr k} {
    lappend prow ${p}p$k $wp 0.15 1 $on_b $b $a
    lappend nrow ${p}n$k $wn 0.15 1 $on $b $a
  }
  set last [expr {$nu - 1}]
  set gatetracks $T
  set striptracks $M
  row p top $yP $ox $mx $prow [list ${p}p$last [list out $vdd]]
  set gatetracks $B
  row n bottom [expr {$yN - $wn}] $ox $mx $nrow [list ${p}n$last [list out $vss]]
  return [list $T $M $B]
}

# Place one 62.5 fF unit by the lower left corner of its bottom plate. A flipped unit has
# its bottom-plate strip on the left.
proc unit {name x y flip} {
  box values [um $x] [um $y] [um $x] [um $y]
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 5.44 l 5.44
  if {$flip} {
    select cell $name
    sideways
    select clear
  }
}

# Drop a via2 with metal pads long enough for its enclosure rules on thin lines
proc via2a {x y} {
  rect metal2 [expr {$x-0.15}] [expr {$y-0.23}] [expr {$x+0.15}] [expr {$y+0.23}]
  rect metal3 [expr {$x-0.23}] [expr {$y-0.23}] [expr {$x+0.23}] [expr {$y+0.23}]
  via2 $x $y
}

# Map a distance from the left edge of an unflipped unit to the drawn unit
proc ux {left flip rel} { expr {$flip ? $left + 7.3 - $rel : $left + $rel} }

# Run a metal2 wire through a list of corner points
proc wire2 {points} {
  foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
    rect metal2 [expr {min($x1,$x2)-0.15}] [expr {min($y1,$y2)-0.15}] \
      [expr {max($x1,$x2)+0.15}] [expr {max($y1,$y2)+0.15}]
  }
}

# Set the array grid. Columns are left edge, flip and side, and the outer ones are
# dummies. Each side's columns face the other side with their bottom-plate strips, so no
# top plate sees a bottom plate of the other side across a narrow gap. groups gives the
# role of rows -1 to 10 in every inner column, "-" for a dummy.
set ya 0.0
set rowpitch [expr {5.84 + 1.6}]
set columns {-25.5 1 D -16.2 0 P -8.3 1 N 1.0 0 N 8.9 1 P 18.2 0 D}
set groups {- f c a b c c b a c f -}
set linerel {a 5.95 b 6.45 c 6.95}

# Find the height of a row. The gap over row 9 is wider, to hold the summing-node exits
# clear of the plates on both sides.
proc rowy {r} {
  global ya rowpitch
  expr {$ya + ($r + 1) * $rowpitch + ($r > 9 ? 1.6 : 0)}
}

# Find the role of a unit
proc role {side r} {
  global groups
  expr {$side eq "D" ? "-" : [lindex $groups [expr {$r + 1}]]}
}

set ytop [expr {[rowy 10] + 5.84}]
set active [lsearch -all -not -exact $groups -]
set first [expr {[lindex $active 0] - 1}]
set last [expr {[lindex $active end] - 1}]

# Set the bus heights below the array and above it
set abus {}
set y [expr {$ya - 1.5}]
foreach net {OUTP OUTN bap bbp bcp ban bbn bcn} {
  dict set abus $net $y
  set y [expr {$y - 0.8}]
}
set yv1 [expr {$ytop + 2.0}]
set yv2 [expr {$ytop + 5.2}]

# Draw the units, their bottom-plate lines and the summing-node straps
puts "sc_network: capacitor array"
set ndummy 0
foreach {left flip side} $columns {
  set tops {}
  for {set r -1} {$r <= 10} {incr r} {
    set y [rowy $r]
    set group [role $side $r]
    if {$group eq "-"} {
      # Tie both plates of a dummy to its bottom-plate strip
      unit xdummy$ndummy $left $y $flip
      incr ndummy
      rect metal4 [ux $left $flip 5.2] [expr {$y + 2.62}] [ux $left $flip 6.95] [expr {$y + 3.22}]
      continue
    }
    set s [expr {$side eq "P" ? "p" : "n"}]
    set name [expr {$group eq "f" ? "xcf_$s" : "xcs${group}_$s"}]
    unit ${name}_[expr {$left < 0 ? "l" : "r"}][expr {$r + 1}] $left $y $flip
    if {$group ne "f"} {
      set x [ux $left $flip [dict get $linerel $group]]
      via2a $x [expr {$y + 2.92}]
      dict set tops $group [list $x [expr {$y + 2.92}]]
      continue
    }

    # Take a feedback unit in the lower half straight down through a tab in the gap
    set out [expr {$side eq "P" ? "OUTP" : "OUTN"}]
    if {$r < 5} {
      rect metal3 [ux $left $flip 5.15] [expr {$y - 0.45}] [ux $left $flip 5.75] [expr {$y + 0.1}]
      set x [ux $left $flip 5.45]
      via2a $x [expr {$y - 0.22}]
      wire2 [list $x [expr {$y - 0.22}] $x [dict get $abus $out]]
      via2a $x [dict get $abus $out]
      lappend busx($out) $x
      continue
    }

    # Take a feedback unit in the upper half round the outside, under the top row. The via
    # sits at the unit's centre or on the route under it, whichever is lower.
    set x [ux $left $flip 6.45]
    set yh [expr {[rowy 10] + ($side eq "P" ? 1.0 : 2.0)}]
    set yv [expr {min($y + 2.92, $yh)}]
    set xo [expr {($left < 0 ? -1 : 1) * ($side eq "P" ? 24.5 : 25.1)}]
    via2a $x $yv
    wire2 [list $x $yv $x $yh $xo $yh $xo [dict get $abus $out]]
    via2a $xo [dict get $abus $out]
    lappend busx($out) $xo
  }
  if {$side eq "D"} { continue }

  # Run each group's line from its highest unit down to its bus
  set s [expr {$side eq "P" ? "p" : "n"}]
  foreach group {a b c} {
    lassign [dict get $tops $group] x y
    set net b$group$s
    wire2 [list $x $y $x [dict get $abus $net]]
    via2a $x [dict get $abus $net]
    lappend busx($net) $x
  }

  # Strap the top plates on metal4 and leave over row 9 on metal5. The strap crosses both
  # edges of every unit, the end ones included, so that its coupling into the bottom plates
  # is the same in every unit and leaves the ratio alone.
  set x [ux $left $flip 2.92]
  set yexit [expr {[rowy 9] + 5.84 + 1.6}]
  set yend [expr {max($yexit, [rowy $last] + 5.84 + 0.8)}]
  rect metal4 [expr {$x - 0.15}] [expr {[rowy $first] - 0.8}] [expr {$x + 0.15}] $yend
  via4 $x $yexit
  set yv [expr {$side eq "P" ? $yv2 : $yv1}]
  rect metal5 [expr {$x - 0.8}] $yexit [expr {$x + 0.8}] [expr {$yv + 0.8}]
  lappend vbus($side) $x
}

# Join the dummies into one ring on metal3
foreach {left flip side} $columns {
  if {$side ne "D"} { continue }
  for {set r -1} {$r < 10} {incr r} {
    rect metal3 [ux $left $flip 2.5] [expr {[rowy $r] + 5.7}] [ux $left $flip 3.5] \
      [expr {[rowy [expr {$r + 1}]] + 0.1}]
  }
}
foreach {left flip side} [lrange $columns 0 end-3] {next nflip nside} [lrange $columns 3 end] {
  foreach r {-1 10} {
    if {[role $side $r] eq "-" && [role $nside $r] eq "-"} {
      rect metal3 [expr {$left + 7.2}] [expr {[rowy $r] + 2.6}] [expr {$next + 0.1}] \
        [expr {[rowy $r] + 3.2}]
    }
  }
}

# Run a VSS shield between the two vgn columns. Their top plates face each other across the
# axis, where the vgp columns face the dummies, so without it vgp alone sees VSS there. The
# width sets the balance of the whole summing-node load, the longer vgp bus included.
rect metal4 -0.15 [expr {[rowy -1] + 2.6}] 0.15 [expr {[rowy 10] + 3.2}]
via3 0 [expr {[rowy -1] + 2.9}]
via3 0 [expr {[rowy 10] + 2.9}]

# Draw the switch rows, one a group, each over its bus channel. P switches grow left from the
# axis and N switches right, so each pair is mirrored about it.
puts "sc_network: switches"
set ty [expr {$ya - 10.0}]
set tileh 25.0
set spine {a 2.1 b 1.3 c 0.5}

# Take the switch sizes from the schematic: wsw of each group, cb, and wtie of b and c
set widths {a 0.7 b 0.7 c 1.4}
set cbw 8.5
set tiewidths {b 8 c 16}

set clocks {a {q1 q1_b} b {q1b q1b_b} c {q1c q1c_b}}
foreach group {a b c} {
  lassign [dict get $clocks $group] q qb
  set levels [list {INP INN} VCM [list b${group}p b${group}n] $q $qb p2 p2_b VDD VSS]
  if {$group ne "a"} { lappend levels tie$group tie${group}_b }
  set C [channel [expr {$ty - $tileh - 0.5}] $levels]
  set chan($group) $C
  foreach {s mx in} {p -1 INP n 1 INN} {
    set b b$group$s
    set ext [dict create a [list $in [dict get $C $in]] b [list $b [dict get $C $b]] \
      on [list $q [dict get $C $q]] on_b [list $qb [dict get $C $qb]] \
      vdd [list VDD [dict get $C VDD]] vss [list VSS [dict get $C VSS]]]
    bootsw xin${group}_$s [expr {$mx * 3.0}] $ty $mx [dict get $widths $group] $cbw $ext
    dict set ext a [list VCM [dict get $C VCM]]
    dict set ext on [list p2 [dict get $C p2]]
    dict set ext on_b [list p2_b [dict get $C p2_b]]
    bootsw xhd${group}_$s [expr {$mx * 27.0}] $ty $mx [dict get $widths $group] $cbw $ext

    # Place the tie gate of a group that can be deselected, in units of 8 um
    if {$group ne "a"} {
      set tile xtie${group}_$s
      set units [expr {[dict get $tiewidths $group] / 8}]
      lassign [tgate $tile [expr {$mx * 51.0}] $ty $mx 8 8 $units] T M B
      set lx [expr {$units * 2.08 + 0.3}]
      foreach {net table bus} [list a $M VCM b $M $b on $B tie$group on_b $T tie${group}_b \
          vdd $T VDD vss $B VSS] {
        trunk [expr {$mx * (51.0 + $lx)}] [list $tile.$net [dict get $table $tile.$net] \
          $bus [dict get $C $bus]]
        set lx [expr {$lx + 0.7}]
      }
    }

    # Take the group's bottom plate up the spine, crossing the array buses on metal2
    set x [expr {$mx * [dict get $spine $group]}]
    set y [expr {$ya - 8.0 - 0.6 * [lsearch {a b c} $group]}]
    trunk $x [list $b [dict get $C $b]] [list $y]
    via2a $x $y
    wire2 [list $x $y $x [dict get $abus $b]]
    via2a $x [dict get $abus $b]
    lappend busx($b) $x
  }
  set ty [expr {[lowest $C] - 1.5}]
}

# Draw the top-plate reset gates above the array, P left and N right of the axis. Their p1e
# lines stay 8 um clear of the vgp bus, so that p1e couples into both summing nodes only
# through the mirrored risers.
puts "sc_network: top-plate reset"
set tty [expr {$yv2 + 33.5}]
set top [channel [expr {$tty + 2.9}] {VSS VDD VCM}]
foreach {s mx} {p -1 n 1} {
  lassign [tgate xt$s [expr {$mx * 1.5}] $tty $mx 8 8 6 {on p1e on_b p1e_b}] T M B
  trunk [expr {$mx * 3.5}] [list xt$s.b [dict get $M xt$s.b] VCM [dict get $top VCM]]
  trunk [expr {$mx * 4.5}] [list xt$s.vdd [dict get $T xt$s.vdd] VDD [dict get $top VDD]]
  trunk [expr {$mx * 5.5}] [list xt$s.vss [dict get $B xt$s.vss] VSS [dict get $top VSS]]
  set reach($s) [dict get $M xt$s.a]
}

# Reach the gates from the summing-node buses, crossing the clock tracks at right angles.
# Both risers run on metal4 past both buses and change to metal3 at the same height, so
# that each is the mirror image of the other.
set yv3 [expr {$yv2 + 1.8}]
foreach {s x y} [list p -7.7 $yv2 n 7.7 $yv1] {
  via4 $x $y
  rect metal4 [expr {$x - 0.3}] [expr {$yv1 - 0.6}] [expr {$x + 0.3}] $yv3
  via3 $x $yv3
  trunk $x [list xt$s.a $reach($s)] [list $yv3]
}

# Run the supplies, VCM, p2 and the inputs down both outer edges
puts "sc_network: outer lines"
foreach sign {-1 1} in {INP INN} {
  foreach {net dx} [list VSS 60.3 VCM 61.0 VDD 61.7 p2 62.4 p2_b 63.1 $in 63.8] {
    set taplist {}
    foreach group {a b c} {
      if {[dict exists $chan($group) $net]} { lappend taplist $net [dict get $chan($group) $net] }
    }
    if {[dict exists $top $net]} { lappend taplist $net [dict get $top $net] }
    trunk [expr {$sign * $dx}] $taplist
  }

  # Tie the dummy ring to VSS
  set y [rowy -1]
  rect metal3 [expr {$sign * 60.5}] [expr {$y + 2.6}] [expr {$sign * 25.4}] [expr {$y + 3.2}]
}

# Draw the bottom-plate and output buses below the array
foreach net {OUTP OUTN bap bbp bcp ban bbn bcn} {
  set y [dict get $abus $net]
  set xs [lsort -real $busx($net)]
  rect metal3 [expr {[lindex $xs 0] - 0.3}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.3}] \
    [expr {$y + 0.2}]
}

# Draw the summing-node buses above the array, both centred on the axis. The vgn bus reaches
# out to both risers.
set x1 [tcl::mathfunc::max {*}$vbus(P)]
rect metal5 [expr {-$x1 - 0.8}] [expr {$yv2 - 0.8}] [expr {$x1 + 0.8}] [expr {$yv2 + 0.8}]
rect metal5 -8.5 [expr {$yv1 - 0.8}] 8.5 [expr {$yv1 + 0.8}]

# Draw every channel track from its first via to its last
puts "sc_network: tracks"
foreach key [array names taps] {
  lassign [split $key |] y name
  set xs [lsort -real $taps($key)]
  set x1 [expr {[lindex $xs 0] - 0.3}]
  set x2 [expr {[lindex $xs end] + 0.3}]
  rect metal2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
  set ends($name|[format %.3f $y]) $x2
}

# Label a point of a bus
proc mark {name layer x y} {
  box values [um $x] [um $y] [um $x] [um $y]
  label $name c $layer
  port make
}

puts "sc_network: labels"
foreach {table names} [list $top {VDD VSS VCM} $B {p1e} $T {p1e_b} \
    $chan(a) {INP INN q1 q1_b p2 p2_b} $chan(b) {q1b q1b_b tieb tieb_b} \
    $chan(c) {q1c q1c_b tiec tiec_b}] {
  foreach name $names { pin $name $table }
}
foreach net {OUTP OUTN bap bbp bcp ban bbn bcn} {
  mark $net metal3 [expr {[tcl::mathfunc::max {*}$busx($net)] + 0.25}] [dict get $abus $net]
}
mark vgp metal5 [lindex $vbus(P) 0] $yv2
mark vgn metal5 [lindex $vbus(N) 0] $yv1

puts "sc_network: writing GDS"
file mkdir build/layout
gds write build/layout/sc_network.gds
quit -noprompt
