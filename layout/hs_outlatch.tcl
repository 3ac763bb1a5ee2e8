# Output latch layout

# device sizes: kind, W, L (um)
array set size {
    norp  {sky130_fd_pr__pfet_01v8 1.5  0.15}
    invp  {sky130_fd_pr__pfet_01v8 0.84 0.15}
    norn  {sky130_fd_pr__nfet_01v8 0.65 0.15}
    fbn   {sky130_fd_pr__nfet_01v8 0.42 0.15}
    invn  {sky130_fd_pr__nfet_01v8 0.42 0.15}
}

set root [pwd]
source [file join $root layout common.tcl]
file mkdir build/layout
cd build/layout
drc off
load hs_outlatch -silent
box 0 0 0 0

# ---------------------------------------------------------------- floorplan
# The latch tiles under the sense column at its 5 um pitch, so it is drawn as a mirror image
# about x = 2.5: the set side left, the reset side right, SN and RN on the same wires. PMOS row
# at the bottom, NMOS row at the top next to the column's p-substrate, and between them a channel
# of four metal1 tracks (Q, QB, S and R, SN and RN from the bottom). Every gate runs straight
# across the channel and is contacted on its own track; drains reach the tracks on metal2.
#
#   x      0.5   0.74   0.98 | 1.54  1.78  2.02  2.26  2.5   2.74  2.98  3.22  3.46 | 4.02  4.26   4.5
#   PMOS   VDD   [SN]   S    | QB    [Q]   QBM   [S]   VDD   [R]   QM    [QB]  Q    | R     [RN]   VDD
#   NMOS   VSS   [SN]   S    | VSS   [Q]   QB    [S]   VSS   [R]   Q     [QB]  VSS  | R     [RN]   VSS
#
# The devices are drawn directly rather than generated, because one NMOS diffusion carries both
# the 0.42 um feedback devices and the 0.65 um NOR inputs.
set width 5.0
set xA [expr {$width / 2.0}]

# set the finger pitch: 0.15 um gate, 0.08 um to a 0.17 um contact on each side
set p 0.48
set half 0.145

# name the middle diffusion's strips and gates
set xs(-2) [expr {$xA - 2 * $p}]
set xs(-1) [expr {$xA - $p}]
set xs(0)  $xA
set xs(1)  [expr {$xA + $p}]
set xs(2)  [expr {$xA + 2 * $p}]
set gQ  [expr {$xA - 1.5 * $p}]
set gS  [expr {$xA - 0.5 * $p}]
set gR  [expr {$xA + 0.5 * $p}]
set gQB [expr {$xA + 1.5 * $p}]
set xMid0 [expr {$xs(-2) - $half}]
set xMid1 [expr {$xs(2) + $half}]

# place the inverters 0.27 um beyond, one finger each, output strip inwards
set xS   [expr {$xMid0 - 0.27 - $half}]
set gSN  [expr {$xS - $p / 2.0}]
set xVL  [expr {$xS - $p}]
set xR   [expr {$width - $xS}]
set gRN  [expr {$width - $gSN}]
set xVR  [expr {$width - $xVL}]
set xInvL0 [expr {$xVL - $half}]
set xInvL1 [expr {$xS + $half}]
set xInvR0 [expr {$width - $xInvL1}]
set xInvR1 [expr {$width - $xInvL0}]

# set the ports at the top edge, where the column's OUTN, OUTP and VDD straps end
set xSN0 1.27
set xSN1 1.57
set xRN0 [expr {$width - $xSN1}]
set xRN1 [expr {$width - $xSN0}]
set xSN [expr {($xSN0 + $xSN1) / 2.0}]
set xRN [expr {$width - $xSN}]
set xStrap 0.21

# y, from the bottom: VDD rail under the well, PMOS row, channel, NMOS row, VSS tap.
# The well starts 0.64 um up, for the spacing to whatever lies below. Gate contacts keep
# 0.235 um from the PMOS diffusion (0.11 um to its p implant) and 0.19 um from the NMOS one.
set yRailD 0.32
set yWell0 0.64
set yP0 [expr {$yWell0 + 0.18}]
set yP1 [expr {$yP0 + [W norp]}]
set yInvP0 [expr {$yP1 - [W invp]}]
set yWell1 [expr {$yP1 + 0.18}]
set yTrack(Q)  [expr {$yP1 + 0.32}]
set yTrack(QB) [expr {$yTrack(Q) + 0.4}]
set yTrack(SR) [expr {$yTrack(QB) + 0.4}]
set yTrack(SN) [expr {$yTrack(SR) + 0.4}]
set yN0 [expr {$yTrack(SN) + 0.275}]
set yNarrow [expr {$yN0 + [W fbn]}]
set yN1 [expr {$yN0 + [W norn]}]
set yTapS [expr {$yN1 + 0.27 + 0.205}]

# end 0.13 um over the tap: Magic reads the GDS back with a p-well grown that far round it, so
# the outline it reports for the cell stays the drawn one
set height [expr {$yTapS + 0.205 + 0.13}]

# via landings on the strips: near the channel end of each row
set yViaP [expr {$yP1 - 0.2}]
set yViaN [expr {$yN0 + [W fbn] / 2.0}]

# ---------------------------------------------------------------- helpers
# a gate line on poly (x centre)
proc vpoly {x y1 y2} { rect poly [expr {$x - 0.075}] $y1 [expr {$x + 0.075}] $y2 }

# a source or drain contact column on its diffusion strip, local interconnect over it
proc sdcon {type x y0 y1} {
    rect li [expr {$x - 0.085}] [expr {$y0 - 0.02}] [expr {$x + 0.085}] [expr {$y1 + 0.02}]
    rect $type [expr {$x - 0.085}] [expr {$y0 + 0.06}] [expr {$x + 0.085}] [expr {$y1 - 0.06}]
}

# a gate contact on a track: poly, licon, li (along x or y), mcon, metal1
proc gcon {x y {along x}} {
    at poly $x $y 0.27 0.33
    if {$along eq "x"} { at li $x $y 0.33 0.17 } else { at li $x $y 0.17 0.34 }
    at pc $x $y 0.17 0.17
    at mcon $x $y 0.17 0.17
    at m1 $x $y 0.29 0.23
}

# a via from a contact strip up to metal2
proc stripvia {x y} { at mcon $x $y 0.17 0.17; via1 $x $y }

# vertical wire on metal2 (x centre)
proc vwire {x y1 y2 {w 0.14}} { rect m2 [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}] }

# horizontal track on metal1 (y centre)
proc track {y x1 x2 {h 0.23}} { rect m1 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}] }

# ---------------------------------------------------------------- well and PMOS row
rect nwell 0 $yWell0 $width $yWell1
rect pdiff $xMid0 $yP0 $xMid1 $yP1
rect pdiff $xInvL0 $yInvP0 $xInvL1 $yP1
rect pdiff $xInvR0 $yInvP0 $xInvR1 $yP1
foreach x [list $xs(-2) $xs(0) $xs(2)] { sdcon pdc $x $yP0 $yP1 }
foreach x [list $xVL $xS $xR $xVR] { sdcon pdc $x $yInvP0 $yP1 }

# fill the corners under the inverters with n-taps, 0.27 um from both diffusions
set yTapN1 [expr {$yInvP0 - 0.27}]
set xTapN1 [expr {$xMid0 - 0.27}]
foreach {x0 x1} [list 0.32 $xTapN1 [expr {$width - $xTapN1}] [expr {$width - 0.32}]] {
    rect nsd $x0 $yP0 $x1 $yTapN1
    rect li [expr {$x0 + 0.06}] [expr {$yP0 + 0.11}] [expr {$x1 - 0.06}] [expr {$yTapN1 - 0.11}]
    rect nsc [expr {$x0 + 0.12}] [expr {$yP0 + 0.11}] [expr {$x1 - 0.12}] [expr {$yTapN1 - 0.11}]
}

# ---------------------------------------------------------------- NMOS row
# The middle diffusion is 0.42 um wide, 0.65 um between 0.25 um outside the S and R gates. The
# QB and Q strips are contacted on their narrow part only.
set xWide0 [expr {$gS - 0.075 - 0.25}]
set xWide1 [expr {$gR + 0.075 + 0.25}]
rect ndiff $xMid0 $yN0 $xMid1 $yNarrow
rect ndiff $xWide0 $yN0 $xWide1 $yN1
rect ndiff $xInvL0 $yN0 $xInvL1 [expr {$yN0 + [W invn]}]
rect ndiff $xInvR0 $yN0 $xInvR1 [expr {$yN0 + [W invn]}]
foreach x [list $xs(-2) $xs(-1) $xs(1) $xs(2) $xVL $xS $xR $xVR] { sdcon ndc $x $yN0 $yNarrow }
sdcon ndc $xs(0) $yN0 $yN1

# ---------------------------------------------------------------- gates
# Each runs from its PMOS to its NMOS with 0.13 um of poly past both diffusions.
vpoly $gSN [expr {$yInvP0 - 0.13}] [expr {$yN0 + [W invn] + 0.13}]
vpoly $gRN [expr {$yInvP0 - 0.13}] [expr {$yN0 + [W invn] + 0.13}]
vpoly $gQ  [expr {$yP0 - 0.13}] [expr {$yNarrow + 0.13}]
vpoly $gQB [expr {$yP0 - 0.13}] [expr {$yNarrow + 0.13}]
vpoly $gS  [expr {$yP0 - 0.13}] [expr {$yN1 + 0.13}]
vpoly $gR  [expr {$yP0 - 0.13}] [expr {$yN1 + 0.13}]

# contact them on their tracks; S and R take their li along y, 0.48 um apart
gcon $gQ $yTrack(Q)
gcon $gQB $yTrack(QB)
gcon $gS $yTrack(SR) y
gcon $gR $yTrack(SR) y
gcon $gSN $yTrack(SN)
gcon $gRN $yTrack(SN)

# ---------------------------------------------------------------- supplies
# VDD: the source strips down to the rail on local interconnect, through the n-taps
set yRailLi [expr {$yRailD - 0.085}]
foreach x [list $xVL $xs(0) $xVR] y [list $yInvP0 $yP0 $yInvP0] {
    rect li [expr {$x - 0.085}] $yRailLi [expr {$x + 0.085}] $y
    at mcon $x $yRailD 0.17 0.17
}
rect m1 0 [expr {$yRailD - 0.165}] $width [expr {$yRailD + 0.165}]
pin VDD m1 0 [expr {$yRailD - 0.165}] $width [expr {$yRailD + 0.165}]

# VSS: a p-tap strip over the NMOS row, the source strips up to it on local interconnect
rect psd 0.32 [expr {$yTapS - 0.205}] [expr {$width - 0.32}] [expr {$yTapS + 0.205}]
rect li 0.38 [expr {$yTapS - 0.085}] [expr {$width - 0.38}] [expr {$yTapS + 0.085}]
rect psc 0.44 [expr {$yTapS - 0.085}] [expr {$width - 0.44}] [expr {$yTapS + 0.085}]
rect mcon 0.47 [expr {$yTapS - 0.085}] [expr {$width - 0.47}] [expr {$yTapS + 0.085}]
rect m1 0 [expr {$yTapS - 0.165}] $width [expr {$yTapS + 0.165}]
pin VSS m1 0 [expr {$yTapS - 0.165}] $width [expr {$yTapS + 0.165}]
foreach x [list $xVL $xs(-2) $xs(0) $xs(2) $xVR] {
    set y [expr {$x == $xs(0) ? $yN1 : $yNarrow}]
    rect li [expr {$x - 0.085}] $y [expr {$x + 0.085}] $yTapS
}

# VDD straps up both sides to the top edge, where the column's start
foreach x [list $xStrap [expr {$width - $xStrap}]] {
    vwire $x [expr {$yRailD - 0.16}] $height 0.28
    via1 $x $yRailD
}

# VSS sheet on metal3 along the top edge, where the column's starts, down to the tap rail
set yM3 [expr {$yTapS - 0.2}]
rect m3 0 $yM3 $width $height
via1x $xA $yTapS
at m2 $xA $yTapS 0.28 0.37
at via2 $xA $yTapS 0.28 0.28

# ---------------------------------------------------------------- drains
# S and R: one metal2 line from the PMOS strip to the NMOS one, onto their track on the way
foreach x [list $xS $xR] {
    stripvia $x $yViaP
    stripvia $x $yViaN
    vwire $x $yViaP $yViaN
    via1x $x $yTrack(SR)
}
track $yTrack(SR) [expr {$xS - 0.16}] [expr {$gS + 0.145}]
track $yTrack(SR) [expr {$gR - 0.145}] [expr {$xR + 0.16}]

# QB: up from its PMOS strip, down from its NMOS strip, across to the QB gates
stripvia $xs(-2) $yViaP
vwire $xs(-2) $yViaP $yTrack(QB)
via1x $xs(-2) $yTrack(QB)
stripvia $xs(-1) $yViaN
vwire $xs(-1) $yViaN $yTrack(QB)
via1x $xs(-1) $yTrack(QB)
track $yTrack(QB) [expr {$xs(-2) - 0.16}] [expr {$gQB + 0.145}]
pin QB m1 [expr {$xs(-2) - 0.16}] [expr {$yTrack(QB) - 0.115}] [expr {$gQB + 0.145}] [expr {$yTrack(QB) + 0.115}]

# Q: the same, mirrored; its PMOS strip's line carries on down to the bottom edge as DOUT
stripvia $xs(2) $yViaP
vwire $xs(2) 0 $yTrack(Q)
via1x $xs(2) $yTrack(Q)
stripvia $xs(1) $yViaN
vwire $xs(1) $yViaN $yTrack(Q)
via1x $xs(1) $yTrack(Q)
track $yTrack(Q) [expr {$gQ - 0.145}] [expr {$xs(2) + 0.16}]
pin Q m2 [expr {$xs(2) - 0.07}] 0 [expr {$xs(2) + 0.07}] 0.3

# ---------------------------------------------------------------- inputs
# SN and RN: down from the top edge at the column's OUTN and OUTP, onto their track to the gates
foreach {net x0 x1 x g} [list SN $xSN0 $xSN1 $xSN $gSN RN $xRN0 $xRN1 $xRN $gRN] {
    rect m2 $x0 [expr {$yTrack(SN) - 0.16}] $x1 $height
    via1x $x $yTrack(SN)
    track $yTrack(SN) [expr {min($x, $g) - 0.16}] [expr {max($x, $g) + 0.16}]
    pin $net m2 $x0 [expr {$height - 0.3}] $x1 $height
}

# ---------------------------------------------------------------- output
puts [format "hs_outlatch: %.3f x %.3f um, %.2f um2" $width $height [expr {$width * $height}]]
gds write hs_outlatch.gds
cd $root
quit -noprompt
