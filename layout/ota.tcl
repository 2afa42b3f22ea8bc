# OTA core layout

drc off
snap internal
load ota
puts "ota: drawing"

# Take the shared drawing procedures
source layout/draw.tcl

# Place a MIM capacitor by the lower left corner of its bottom plate. The generator puts
# the bottom-plate strip (via3 to metal4) on the right, so the capacitors right of the axis
# sit 1.46 um further out to keep the top plates mirror-symmetric.
proc mim {name x y w l} {
  box values [um $x] [um $y] [um $x] [um $y]
  magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $w l $l
}

# Place a vertical high-resistance poly resistor by its centre
proc resistor {name cx cy l} {
  set hy [expr {$l / 2.0 + 2.645}]
  box values [um [expr {$cx-1.27}]] [um [expr {$cy-$hy}]] [um [expr {$cx-1.27}]] [um [expr {$cy-$hy}]]
  magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 $name l $l
}


# Set the trunk columns, left half (the right half mirrors them)
#   22.0 vo1p/vo1n   23.5 VSS   25.5 OUTP/OUTN   27.5 gpp/gpn   29.5 gnp/gnn
#   31.5 VDD   33.5 VCM   35.5 vbp2 (left), vbn2 (right)   37.5 pre_b (left), pre (right)
#   14.5 and 15.5 carry q2_b, q1_b (left) and q2, q1 (right) between the CMFB tiles
set xvo1 22.0
set xvss 23.5
set xout 25.5
set xgp 27.5
set xgn 29.5
set xvdd 31.5
set xvcm 33.5
set xb2 35.5
set xpre 37.5

# Draw the PMOS row: stage-1 loads and cascodes, vo1 short and clamps, output short and
# clamps, refresh and power-down switches, stage-2 PMOS. Gates rise to C0, strips fall to C1.
puts "ota: PMOS row"
set yP 200.0
set C0 [channel [expr {$yP + 14.6}] {pd_b p1_b pre_b vcasp {vbp vctl1g gpp gpn}}]
# OUTP and OUTN each run between bias lines, which no gate follows in hold. Next to the
# level-shift track, OUTN alone coupled 3.4 fF more into its gate than OUTP did, and the
# output common mode moved by 7 mV with the sign of the output.
set C1 [channel [expr {$yP - 1.4}] {VDD yp vo1p VCM vo1n yn OUTP vbp2 OUTN
  vbn2 {gpp gpn vctl1g} {gnp gnn} vcasn}]
set gatetracks $C0
set striptracks $C1

# Place the vctl1g power-down switch on the axis, loads A B | B A beside it
fet p xmpd 0 [expr {$yP + 0.21}] 0.42 0.5 1 pd_b VDD vctl1g

# Place both halves outwards. The 0.25 and 0.15 um devices are split into single-finger
# units (cascodes 4 x 10, both shorts 14 x 8, clamps 8 um each).
# The output PMOS keeps fingers of 10 um, because the kit's models bin by finger width and
# 5 um fingers carry 10% more current than the 20 um device that bias_ref copies for vbp2.
set left {
  xmlbn 5 4 1 vbp VDD yn
  xmlbp 5 4 1 vbp VDD yp
  xmcpp1 10 0.25 1 vcasp yp vo1p
  xmcpp2 10 0.25 1 vcasp yp vo1p
  xmcpp3 10 0.25 1 vcasp yp vo1p
  xmcpp4 10 0.25 1 vcasp yp vo1p
  xmsp1 8 0.15 1 p1_b vo1n vo1p
  xmsp2 8 0.15 1 p1_b vo1p vo1n
  xmsp3 8 0.15 1 p1_b vo1n vo1p
  xmsp4 8 0.15 1 p1_b vo1p vo1n
  xmsp5 8 0.15 1 p1_b vo1n vo1p
  xmsp6 8 0.15 1 p1_b vo1p vo1n
  xmsp7 8 0.15 1 p1_b vo1n vo1p
  xmkpp1 8 0.15 1 pre_b VCM vo1p
  xmkpp2 8 0.15 1 pre_b VCM vo1p
  xmkppo1 8 0.15 1 pre_b VCM OUTP
  xmkppo2 8 0.15 1 pre_b VCM OUTP
  xmkppo3 8 0.15 1 pre_b VCM OUTP
  xmkppo4 8 0.15 1 pre_b VCM OUTP
  xmspo1 8 0.15 1 p1_b OUTN OUTP
  xmspo2 8 0.15 1 p1_b OUTP OUTN
  xmspo3 8 0.15 1 p1_b OUTN OUTP
  xmspo4 8 0.15 1 p1_b OUTP OUTN
  xmspo5 8 0.15 1 p1_b OUTN OUTP
  xmspo6 8 0.15 1 p1_b OUTP OUTN
  xmspo7 8 0.15 1 p1_b OUTN OUTP
  xrpp2 1.68 0.15 1 p1_b vbp2 gpp
  xrnp2 1.68 0.15 1 p1_b vbn2 gnp
  xmpp 10 0.5 2 gpp VDD OUTP
  xdpp 0.42 0.5 1 pd_b VDD gpp
}
set right {
  xmlcn 5 4 1 vctl1g yn VDD
  xmlcp 5 4 1 vctl1g yp VDD
  xmcpn1 10 0.25 1 vcasp vo1n yn
  xmcpn2 10 0.25 1 vcasp vo1n yn
  xmcpn3 10 0.25 1 vcasp vo1n yn
  xmcpn4 10 0.25 1 vcasp vo1n yn
  xmsp8 8 0.15 1 p1_b vo1n vo1p
  xmsp9 8 0.15 1 p1_b vo1p vo1n
  xmsp10 8 0.15 1 p1_b vo1n vo1p
  xmsp11 8 0.15 1 p1_b vo1p vo1n
  xmsp12 8 0.15 1 p1_b vo1n vo1p
  xmsp13 8 0.15 1 p1_b vo1p vo1n
  xmsp14 8 0.15 1 p1_b vo1n vo1p
  xmknp1 8 0.15 1 pre_b vo1n VCM
  xmknp2 8 0.15 1 pre_b vo1n VCM
  xmknpo1 8 0.15 1 pre_b OUTN VCM
  xmknpo2 8 0.15 1 pre_b OUTN VCM
  xmknpo3 8 0.15 1 pre_b OUTN VCM
  xmknpo4 8 0.15 1 pre_b OUTN VCM
  xmspo8 8 0.15 1 p1_b OUTP OUTN
  xmspo9 8 0.15 1 p1_b OUTN OUTP
  xmspo10 8 0.15 1 p1_b OUTP OUTN
  xmspo11 8 0.15 1 p1_b OUTN OUTP
  xmspo12 8 0.15 1 p1_b OUTP OUTN
  xmspo13 8 0.15 1 p1_b OUTN OUTP
  xmspo14 8 0.15 1 p1_b OUTP OUTN
  xrpn2 1.68 0.15 1 p1_b gpn vbp2
  xrnn2 1.68 0.15 1 p1_b gnn vbn2
  xmpn 10 0.5 2 gpn VDD OUTN
  xdpn 0.42 0.5 1 pd_b gpn VDD
}
half p bottom $yP -1.465 -1 $left {xdpp {l VDD}}
half p bottom $yP 1.465 1 $right {xdpn {r VDD}}

# Take vctl1g from the power-down drain up to the load gates
trunk 1.2 [list vctl1g [dict get $C1 vctl1g] vctl1g [dict get $C0 vctl1g]]

# Draw the stage-1 NMOS: cascodes, quad rows A and B, tail halves. Identical devices abut,
# so their guard rings coincide.
puts "ota: stage-1 NMOS"
set yN1 [expr {[lowest $C1] - 1.7}]
set C2 [channel [expr {$yN1 - 5 - 0.475 - 0.9}] {{vo1p vo1n} xn xp tail {VSS.l VSS.r}}]
set gatetracks $C1
set striptracks $C2
fet n xmcnp -1.36 [expr {$yN1 - 2.5}] 5 0.5 2 vcasn xp vo1p
fet n xmcnn 1.36 [expr {$yN1 - 2.5}] 5 0.5 2 vcasn xn vo1n

# Place quad row A (dummy A B B A dummy), gates down to C3, strips up to C2. Each 15 um
# device of the schematic is two 7.5 um units, one in each row.
set yQA [expr {[lowest $C2] - 1.375}]
set C3 [channel [expr {$yQA - 7.5 - 0.785 - 0.9}] {{vgp VSS.l VSS.r} vgn}]
set gatetracks $C3
set cy [expr {$yQA - 3.75}]
fet n xqa0 -6.075 $cy 7.5 1 1 VSS.l VSS.l VSS.l
fet n xqa1 -3.645 $cy 7.5 1 1 vgp tail xn
fet n xqa2 -1.215 $cy 7.5 1 1 vgn tail xp 0.3
fet n xqa3 1.215 $cy 7.5 1 1 vgn xp tail -0.3
fet n xqa4 3.645 $cy 7.5 1 1 vgp xn tail
fet n xqa5 6.075 $cy 7.5 1 1 VSS.r VSS.r VSS.r

# Place quad row B (dummy B A A B dummy), gates up to C3, strips down to C4
set yQB [expr {[lowest $C3] - 1.685}]
set C4 [channel [expr {$yQB - 7.5 - 0.475 - 0.9}] {xp xn tail VSS}]
set striptracks $C4
set cy [expr {$yQB - 3.75}]
fet n xqb0 -6.075 $cy 7.5 1 1 VSS.l VSS VSS
fet n xqb1 -3.645 $cy 7.5 1 1 vgn tail xp
fet n xqb2 -1.215 $cy 7.5 1 1 vgp tail xn -0.3
fet n xqb3 1.215 $cy 7.5 1 1 vgp xn tail 0.3
fet n xqb4 3.645 $cy 7.5 1 1 vgn xp tail
fet n xqb5 6.075 $cy 7.5 1 1 VSS.r VSS VSS

# Place the tail halves and tie the substrate to VSS at the left ring side
set yT [expr {[lowest $C4] - 1.375}]
set C5 [channel [expr {$yT - 8 - 0.785 - 0.9}] {pd vbn vctl2g {gnp gnn} VSS pre p1}]
set gatetracks $C5
fet n xmt1 -1.86 [expr {$yT - 4}] 8 1 2 vbn VSS tail 0 l VSS
fet n xmt2 1.86 [expr {$yT - 4}] 8 1 2 vbn VSS tail

# Join xp, xn and tail of the two quad rows outside the quad
trunk -8.0 [list xp [dict get $C2 xp] xp [dict get $C4 xp]]
trunk 8.0 [list xn [dict get $C2 xn] xn [dict get $C4 xn]]
trunk -9.0 [list tail [dict get $C2 tail] tail [dict get $C4 tail]]
trunk 9.0 [list tail [dict get $C2 tail] tail [dict get $C4 tail]]

# Draw the stage-2 NMOS row: shorts, refresh switches, preset clamps, output halves and
# power-down switches. Gates rise to C5, strips fall to C6.
puts "ota: stage-2 NMOS"
set yN5 [expr {[lowest $C5] - 1.685}]
set C6 [channel [expr {$yN5 - 5 - 0.475 - 0.9}] {VSS {vo1p vctl2g} VCM vo1n {gpp gpn}
  {gnp gnn} vbp2 OUTP vbn2 OUTN}]
set striptracks $C6

# Place both halves outwards
set left {
  xmsnl 4 0.15 1 p1 vo1n vo1p
  xmsn2l 4 0.15 1 p1 OUTN OUTP
  xrpp1 0.84 0.15 1 p1 gpp vbp2
  xrnp1 0.84 0.15 1 p1 gnp vbn2
  xmkpn 8 0.15 1 pre VCM vo1p
  xmkpno 8 0.15 1 pre VCM OUTP
  xmcp 5 0.5 1 vctl2g VSS OUTP
  xmnp 5 0.5 1 gnp VSS OUTP
  xdnp 0.42 0.5 1 pd VSS gnp
}
set right {
  xmsnr 4 0.15 1 p1 vo1n vo1p
  xmsn2r 4 0.15 1 p1 OUTN OUTP
  xrpn1 0.84 0.15 1 p1 vbp2 gpn
  xrnn1 0.84 0.15 1 p1 vbn2 gnn
  xmknn 8 0.15 1 pre vo1n VCM
  xmknno 8 0.15 1 pre OUTN VCM
  xmcn 5 0.5 1 vctl2g OUTN VSS
  xmnn 5 0.5 1 gnn OUTN VSS
  xdc 0.42 0.5 1 pd vctl2g VSS
  xdnn 0.42 0.5 1 pd gnn VSS
}
half n top $yN5 -0.25 -1 $left {xdnp {l VSS}}
half n top $yN5 0.25 1 $right {xdnn {r VSS}}

# Take vctl2g from the power-down drain (left strip of xdc) up to the output gates
trunk 18.16 [list vctl2g [dict get $C6 vctl2g] vctl2g [dict get $C5 vctl2g]]

# Draw one CMFB tile a loop: PMOS halves, source/drain channel, NMOS halves, C1 pair and
# C2 pair. Both halves of a transmission gate share a column, so their strips meet on one
# track.
set top [expr {[lowest $C6] - 0.7}]
foreach {tile outp outn vctl vref xsense} {
  1 vo1p vo1n vctl1s vcmfb1_ref 22.0
  2 OUTP OUTN vctl2s vcmfb2_ref 25.5
} {
  puts "ota: CMFB tile $tile"
  set Ct0 [channel $top {VDD pre pre_b q1_b q2_b}]
  set yTP [expr {[lowest $Ct0] - 0.9 - 0.83 - 8}]
  set Ct1 [channel [expr {$yTP - 0.48 - 0.9}] [list "tp tn bp bn $outp $outn" \
    "$vctl sp sn" "$vref VCM.l VCM.r"]]
  set yTN [expr {[lowest $Ct1] - 1.375}]
  set Ct2 [channel [expr {$yTN - 4 - 0.785 - 0.9}] {q2 q1 pre pre_b VSS}]
  set upper($tile) $Ct0
  set lower($tile) $Ct2
  set middle($tile) [dict create outp [dict get $Ct1 $outp] VCM [dict get $Ct1 VCM.l] \
    $vctl [dict get $Ct1 $vctl] $vref [dict get $Ct1 $vref]]
  set striptracks $Ct1

  # Place the PMOS halves
  set gatetracks $Ct0
  fet p xpc2_$tile 0 [expr {$yTP + 4}] 8 0.15 1 pre_b $vctl $vref
  half p bottom $yTP -1.29 -1 [list \
    xr1tp2_$tile 0.84 0.15 1 q1_b tp $vctl \
    xr2tp2_$tile 0.84 0.15 1 q2_b $vref tp \
    xr2bp2_$tile 0.84 0.15 1 q2_b VCM.l bp \
    xr1bp2_$tile 0.84 0.15 1 q1_b sp bp \
    xpsp2_$tile 0.84 0.15 1 pre_b VCM.l sp \
    xsop2_$tile 8 0.15 1 pre $outp sp] [list xsop2_$tile {l VDD}]
  half p bottom $yTP 1.29 1 [list \
    xr1tn2_$tile 0.84 0.15 1 q1_b $vctl tn \
    xr2tn2_$tile 0.84 0.15 1 q2_b tn $vref \
    xr2bn2_$tile 0.84 0.15 1 q2_b bn VCM.r \
    xr1bn2_$tile 0.84 0.15 1 q1_b bn sn \
    xpsn2_$tile 0.84 0.15 1 pre_b sn VCM.r \
    xson2_$tile 8 0.15 1 pre sn $outn] [list xson2_$tile {r VDD}]

  # Place the NMOS halves in the same columns
  set gatetracks $Ct2
  fet n xpc_$tile 0 [expr {$yTN - 2}] 4 0.15 1 pre $vctl $vref
  half n top $yTN -1.29 -1 [list \
    xr1tp_$tile 0.42 0.15 1 q1 tp $vctl \
    xr2tp_$tile 0.42 0.15 1 q2 $vref tp \
    xr2bp_$tile 0.42 0.15 1 q2 VCM.l bp \
    xr1bp_$tile 0.42 0.15 1 q1 sp bp \
    xpsp_$tile 0.42 0.15 1 pre VCM.l sp \
    xsop_$tile 4 0.15 1 pre_b $outp sp] [list xsop_$tile {l VSS}]
  half n top $yTN 1.29 1 [list \
    xr1tn_$tile 0.42 0.15 1 q1 $vctl tn \
    xr2tn_$tile 0.42 0.15 1 q2 tn $vref \
    xr2bn_$tile 0.42 0.15 1 q2 bn VCM.r \
    xr1bn_$tile 0.42 0.15 1 q1 bn sn \
    xpsn_$tile 0.42 0.15 1 pre sn VCM.r \
    xson_$tile 4 0.15 1 pre_b sn $outn] [list xson_$tile {r VSS}]

  # Place the C1 pair (top tp, tn) and the C2 pair (top vctl)
  set c1top [expr {[lowest $Ct2] - 1.2}]
  set c1bot [expr {$c1top - 6.4}]
  set gap [expr {$c1bot - 2.5}]
  set c2top [expr {$c1bot - 5.0}]
  set c2bot [expr {$c2top - 8.9}]
  mim xc1p_$tile -8.61 $c1bot 6 6
  mim xc1n_$tile 2.21 $c1bot 6 6
  mim xc2p_$tile -11.11 $c2bot 8.5 8.5
  mim xc2n_$tile 2.21 $c2bot 8.5 8.5

  # Bring the bottom plates straight down on metal3
  set f1 [dict get $Ct1 bp]
  set f2 [dict get $Ct1 sp]
  trunk -7.06 [list bp $f1] [list [expr {$c1top - 0.5}]]
  trunk 7.06 [list bn $f1] [list [expr {$c1top - 0.5}]]
  trunk -10.8 [list sp $f2] [list [expr {$c2top - 0.5}]]
  trunk 10.8 [list sn $f2] [list [expr {$c2top - 0.5}]]

  # Reach the top plates through via3 and metal4
  foreach {x net} {-3.1 tp 3.1 tn} {
    set y [expr {$c1top + 1.8}]
    trunk $x [list $net $f1] [list $y]
    via3 $x $y
    rect metal4 [expr {$x-0.15}] $y [expr {$x+0.15}] [expr {$c1top - 1.0}]
  }
  trunk 0 [list $vctl $f2] [list $gap]
  via3 0 $gap
  rect metal4 -3.65 [expr {$gap - 0.15}] 3.65 [expr {$gap + 0.15}]
  rect metal4 -3.65 $gap -3.35 [expr {$c2top - 1.0}]
  rect metal4 3.35 $gap 3.65 [expr {$c2top - 1.0}]

  set top [expr {$c2bot - 1.5}]
}

# Join the q clocks of the two tiles
foreach {x net side} {-14.5 q2_b upper -15.5 q1_b upper 14.5 q2 lower 15.5 q1 lower} {
  trunk $x [list $net [dict get [set ${side}(1)] $net] $net [dict get [set ${side}(2)] $net]]
}

# Draw the MIM field (Cbp pair, Cbn pair, Cc pair) and the nulling resistors under it
puts "ota: MIM field"
set cbptop [expr {$top - 0.5}]
set cbpbot [expr {$cbptop - 14.4}]
set cbntop [expr {$cbpbot - 2.0}]
set cbnbot [expr {$cbntop - 10.25}]
set cctop [expr {$cbnbot - 2.0}]
set ccbot [expr {$cctop - 23.7}]
mim xcbpp -16.61 $cbpbot 14 14
mim xcbpn 2.21 $cbpbot 14 14
mim xcbnp -12.46 $cbnbot 9.85 9.85
mim xcbnn 2.21 $cbnbot 9.85 9.85
mim xccp -19.78 $ccbot 17.17 23.3
mim xccn 2.21 $ccbot 17.17 23.3

# Connect vo1 to the Cbp and Cbn bottom plates
rect metal3 -$xvo1 [expr {$cbpbot + 3.5}] -16.3 [expr {$cbpbot + 4.5}]
rect metal3 -$xvo1 [expr {$cbnbot + 2.5}] -12.15 [expr {$cbnbot + 3.5}]
rect metal3 $xvo1 [expr {$cbpbot + 3.5}] 17.8 [expr {$cbpbot + 4.5}]
rect metal3 $xvo1 [expr {$cbnbot + 2.5}] 13.65 [expr {$cbnbot + 3.5}]

# Connect the outputs to the Cc bottom plates, under the vo1 and VSS trunks on metal2
set jog [expr {$cctop + 1.0}]
foreach sign {-1 1} {
  rect metal2 [expr {$sign * $xout}] [expr {$jog - 0.2}] [expr {$sign * 18.7}] [expr {$jog + 0.2}]
  via2 [expr {$sign * 19.0}] $jog
  rect metal3 [expr {$sign * 19.0 - 0.2}] [expr {$cctop - 0.5}] [expr {$sign * 19.0 + 0.2}] [expr {$jog + 0.2}]
}

# Connect gpp and gnp to the top plates from above on metal4, clear of the bottom-plate
# strips at the capacitors' right edges
set ygp [expr {$cbptop + 1.0}]
set ygn [expr {$cbntop + 1.0}]
foreach sign {-1 1} {
  foreach {x y drop} [list $xgp $ygp 10.0 $xgn $ygn 8.0] {
    via3 [expr {$sign * $x}] $y
    rect metal4 [expr {$sign * $x}] [expr {$y - 0.3}] [expr {$sign * ($drop - 0.3)}] [expr {$y + 0.3}]
    rect metal4 [expr {$sign * ($drop - 0.3)}] [expr {$y + 0.3}] [expr {$sign * ($drop + 0.3)}] [expr {$y - 2.0}]
  }
}

# Place the nulling resistors, top end to Cc, bottom end to vo1
set rz 38
set stack [expr {$ccbot - 1.8}]
set ry [expr {$stack - 0.7 - $rz / 2.0 - 2.645}]
set rbottom [expr {$ry - $rz / 2.0 - 2.645 - 0.8}]
resistor xrzp -4.0 $ry $rz
resistor xrzn 4.0 $ry $rz
foreach sign {-1 1} {
  set x [expr {$sign * 4.0}]
  rect metal4 [expr {$x - 0.3}] [expr {$ccbot + 1.0}] [expr {$x + 0.3}] $stack
  via3 $x $stack
  via2 $x $stack
  rect metal2 [expr {$x - 0.3}] [expr {$stack - 0.3}] [expr {$x + 0.3}] [expr {$stack + 0.3}]
  via1 $x $stack
  rect metal1 [expr {$x - 0.3}] [expr {$ry + $rz / 2.0 + 1.1}] [expr {$x + 0.3}] [expr {$stack + 0.3}]
  rect metal1 [expr {$x - 0.3}] [expr {$ry - $rz / 2.0 - 1.1}] [expr {$x + 0.3}] [expr {$rbottom - 0.3}]
  via1 $x $rbottom
  tap $rbottom [expr {$sign < 0 ? "vo1p" : "vo1n"}] $x
}

# Run the trunks down both sides
puts "ota: trunks"
foreach {sign vo1 out gp gn b2} {-1 vo1p OUTP gpp gnp vbp2 1 vo1n OUTN gpn gnn vbn2} {
  set vss [expr {$sign < 0 ? "VSS.l" : "VSS.r"}]
  set vcm [expr {$sign < 0 ? "VCM.l" : "VCM.r"}]
  trunk [expr {$sign * $xvo1}] [list $vo1 [dict get $C1 $vo1] $vo1 [dict get $C2 $vo1] \
    $vo1 [dict get $C6 $vo1] $vo1 [dict get $middle(1) outp] $vo1 $rbottom]
  trunk [expr {$sign * $xvss}] [list $vss [dict get $C2 $vss] $vss [dict get $C3 $vss] \
    VSS [dict get $C4 VSS] VSS [dict get $C5 VSS] VSS [dict get $C6 VSS] \
    VSS [dict get $lower(1) VSS] VSS [dict get $lower(2) VSS]]
  trunk [expr {$sign * $xout}] [list $out [dict get $C1 $out] $out [dict get $C6 $out] \
    $out [dict get $middle(2) outp] $out $jog] {} 0.6
  trunk [expr {$sign * $xgp}] [list $gp [dict get $C0 $gp] $gp [dict get $C1 $gp] \
    $gp [dict get $C6 $gp]] [list $ygp]
  trunk [expr {$sign * $xgn}] [list $gn [dict get $C1 $gn] $gn [dict get $C5 $gn] \
    $gn [dict get $C6 $gn]] [list $ygn]
  trunk [expr {$sign * $xvdd}] [list VDD [dict get $C1 VDD] VDD [dict get $upper(1) VDD] \
    VDD [dict get $upper(2) VDD]]
  trunk [expr {$sign * $xvcm}] [list VCM [dict get $C1 VCM] VCM [dict get $C6 VCM] \
    $vcm [dict get $middle(1) VCM] $vcm [dict get $middle(2) VCM]]
  trunk [expr {$sign * $xb2}] [list $b2 [dict get $C1 $b2] $b2 [dict get $C6 $b2]]
}
set clocks [list pre_b [dict get $C0 pre_b]]
foreach tile {1 2} {
  lappend clocks pre_b [dict get $upper($tile) pre_b] pre_b [dict get $lower($tile) pre_b]
}
trunk -$xpre $clocks
set clocks [list pre [dict get $C5 pre]]
foreach tile {1 2} {
  lappend clocks pre [dict get $upper($tile) pre] pre [dict get $lower($tile) pre]
}
trunk $xpre $clocks

# Draw every channel track from its first via to its last
puts "ota: tracks"
foreach key [array names taps] {
  lassign [split $key |] y name
  set xs [lsort -real $taps($key)]
  set width [expr {[string match OUT* $name] ? 0.4 : 0.3}]
  set x1 [expr {[lindex $xs 0] - 0.3}]
  set x2 [expr {[lindex $xs end] + 0.3}]
  rect metal2 $x1 [expr {$y - $width / 2}] $x2 [expr {$y + $width / 2}]
  set ends($name|$y) $x2
}

puts "ota: labels"
foreach {table names} [list \
  $C0 {vcasp vbp pre_b p1_b pd_b vctl1g} \
  $C1 {VDD OUTP OUTN VCM vbp2 vbn2 vcasn gpp gpn gnp gnn} \
  $C2 {vo1p vo1n} \
  $C3 {vgp vgn} \
  $C5 {VSS vbn vctl2g pre p1 pd} \
  $upper(1) {q1_b q2_b} \
  $lower(1) {q1 q2}] {
  foreach name $names { pin $name $table }
}
foreach {tile vctl vref} {1 vctl1s vcmfb1_ref 2 vctl2s vcmfb2_ref} {
  pin $vctl $middle($tile)
  pin $vref $middle($tile)
}

puts "ota: writing GDS"
file mkdir build/layout
gds write build/layout/ota.gds
quit -noprompt
