# N-well forward-bias generator layout

# device sizes: kind, W of one finger, L (um), fingers. The schematic's W is the sum of the
# fingers; wide devices are split so that the row stays about 5 um tall. The generator
# centres a finger on the 5 nm grid, so XMP's 2.625 is drawn 2.63: 7.89 um for 7.875 (0.2 %)
array set size {
    xmt    {sky130_fd_pr__pfet_01v8_lvt 4     0.35 2}
    xmp    {sky130_fd_pr__pfet_01v8_lvt 2.625 0.75 3}
    xmm    {sky130_fd_pr__pfet_01v8_lvt 1.5   0.75 1}
    xmcl   {sky130_fd_pr__pfet_01v8_lvt 1     0.5  1}
    xmgoff {sky130_fd_pr__pfet_01v8     0.42  0.15 1}
    xmxoff {sky130_fd_pr__pfet_01v8     0.42  0.15 1}
    xmfoff {sky130_fd_pr__pfet_01v8     0.42  0.15 1}
    xmf    {sky130_fd_pr__pfet_01v8_lvt 4.75  0.5  4}
    xcw    {sky130_fd_pr__pfet_01v8     5     5    2}
    xmfen  {sky130_fd_pr__nfet_01v8     0.42  1.1  1}
    xmen   {sky130_fd_pr__nfet_01v8     1     1    1}
}

# source and drain strips of each device, left to right
array set strips {
    xmt    {VDD VNW VDD}
    xmp    {VDD VNW VDD VNW}
    xmm    {VDD X}
    xmcl   {G X}
    xmgoff {VDD G}
    xmxoff {VDD X}
    xmfoff {VDD FD}
    xmf    {VNW FD VNW FD VNW}
    xcw    {VNW VNW VNW}
    xmfen  {FD VSS}
    xmen   {VSS B}
}

# gate nets
array set gates {
    xmt EN  xmp G  xmm G  xmcl X  xmgoff EN  xmxoff EN  xmfoff EN
    xmf X  xcw VDD  xmfen EN  xmen EN
}

set root [pwd]
source [file join $root layout common.tcl]
file mkdir build/layout
cd build/layout
drc off
load hs_wellbias -silent
box 0 0 0 0

# source/drain strip pitch (a finger)
proc pitch {name} { expr {[L $name] + 0.29} }

# generated device cell: poly contacts below the gates only, so that the source and
# drain strips are free to run upwards to the tracks over the row
proc devcell {name} {
    set cell [magic::gencell_makecell sky130::[kind $name] \
        w [W $name] l [L $name] nf [fingers $name] guard 0 topc 0 botc 1]
    load hs_wellbias
    return $cell
}

# place a device by its left strip centre, diffusion from yDiff upwards; the generator
# centres its outline, which puts the gate 0.18 um over the cell's origin with contacts
# below only. Records the strip and gate x of the device.
proc device {name xLeft} {
    global yDiff
    set nf [fingers $name]
    set p [pitch $name]
    set xc [expr {$xLeft + $nf * $p / 2.0}]
    set yc [expr {$yDiff + [W $name] / 2.0}]
    set cell [devcell $name]
    box 0 0 0 0
    getcell $cell 0 child 0 0 parent [format %.3fum $xc] [format %.3fum [expr {$yc - 0.18}]]
    set ::xs($name) {}
    set ::xg($name) {}
    for {set j 0} {$j <= $nf} {incr j} { lappend ::xs($name) [expr {$xLeft + $j * $p}] }
    for {set j 0} {$j < $nf} {incr j} { lappend ::xg($name) [expr {$xLeft + ($j + 0.5) * $p}] }
    set ::yPad($name) [expr {$yDiff - ([pmos $name] ? 0.32 : 0.275)}]
}

# horizontal track on metal2 (y centre)
proc track {y x1 x2} { rect m2 [expr {$x1 - 0.13}] [expr {$y - 0.13}] [expr {$x2 + 0.13}] [expr {$y + 0.13}] }

# source and drain strips up to their tracks on metal2; ties to the well or substrate tap
# where the strip's net is the tap's
proc strapup {name} {
    global yDiff yTap up tie
    foreach x $::xs($name) net $::strips($name) {
        set top [expr {$yDiff + [W $name]}]
        if {$net eq "VSS"} {
            # up to the resistors' ring, drawn with it
            continue
        } elseif {[info exists up($net)]} {
            rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] $up($net)
            via1 $x $up($net)
            lappend ::onUp($net) $x
        } else {
            # B: straight up to the drop from the resistor
            rect m1 [expr {$x - 0.115}] [expr {$top - 0.1}] [expr {$x + 0.115}] [expr {$top + 0.45}]
            via1 $x [expr {$top + 0.35}]
            set ::yB [expr {$top + 0.35}]
        }
        if {[lsearch $tie($name) $net] >= 0} { at mcon $x $yTap 0.17 0.17 }
    }
}

# gate contacts joined on metal1 and taken down to their track on metal2
proc gatedown {name} {
    global down
    set g $::xg($name)
    set y $::yPad($name)
    set x1 [lindex $g 0]
    set x2 [lindex $g end]
    if {[llength $g] > 1} { rect m1 [expr {$x1 - 0.1}] [expr {$y - 0.115}] [expr {$x2 + 0.1}] [expr {$y + 0.115}] }
    set x [lindex $g [expr {[llength $g] / 2}]]
    if {[llength $g] % 2 == 0} { set x [expr {([lindex $g [expr {[llength $g] / 2 - 1}]] + $x) / 2.0}] }
    set net $::gates($name)
    rect m1 [expr {$x - 0.13}] $down($net) [expr {$x + 0.13}] $y
    via1 $x $down($net)
    lappend ::onDown($net) $x
}

# a tap strip on local interconnect only, so that the strips of other nets cross it on
# metal1; it joins its net where a strip of that net crosses (strapup)
proc tap {type x1 x2} {
    global yTap
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type $x1 [expr {$yTap - 0.205}] $x2 [expr {$yTap + 0.205}]
    rect li [expr {$x1 + 0.06}] [expr {$yTap - 0.085}] [expr {$x2 - 0.06}] [expr {$yTap + 0.085}]
    rect $contact [expr {$x1 + 0.12}] [expr {$yTap - 0.085}] [expr {$x2 - 0.12}] [expr {$yTap + 0.085}]
}

# ---------------------------------------------------------------- floorplan
# The resistors fill the top: eleven straight 100 um bodies side by side, the string and
# XRB folded between their two ends, a dummy at each edge so that R1 and R2 (whose ratio
# sets k) etch alike. Below them two channels of metal2 tracks, and between the channels
# one row of devices: the VDD well on the left (under the string's VDD and G ends), the
# VNW well, the enable NMOS, and XMEN alone at the right under XRB's far end B. X runs the
# length of the block on its track, from the resistors' right end to the mirror.

# channel under the row: gate nets, EN lowest (the port on the edge, its via pads on y = 0)
array set down {EN 0.16 G 0.66 X 1.16 VDD 1.66}
# gate contacts over the highest track; diffusion of every device starts at yDiff
set yDiff 2.53
# channel over the row: source and drain nets; G highest, next to its resistor drop
array set up {FD 8.81 VNW 9.31 X 9.81 VDD 10.31 G 10.81}
# taps over the row, 0.3 um from the tallest diffusion (XCW, 5 um)
set yTap [expr {$yDiff + 5 + 0.3 + 0.205}]

# which strips tie to the tap under them (the NMOS sources: with the ring, below)
array set tie {
    xmt VDD xmp VDD xmm VDD xmcl {} xmgoff VDD xmxoff VDD xmfoff VDD
    xmf VNW xcw VNW xmfen {} xmen {}
}

# ---------------------------------------------------------------- VDD well
# XMT and XMP share VNW; XMP and XMM are the mirror, side by side; XMCL between the
# mirror's X and the parking switches on G and X; XMFOFF last, next to the VNW well and FD.
# 0.7 um between devices: diffusion 0.41 apart, room for a via beside each strip.
set gap 0.7
set x 1.0
foreach name {xmt xmp xmm xmcl xmgoff xmxoff xmfoff} {
    device $name $x
    set x [expr {[lindex $xs($name) end] + $gap}]
}

# XMCL is diode-connected: its gate contact straight to its drain strip (X, the right one)
set gCL [lindex $xg(xmcl) 0]
set dCL [lindex $xs(xmcl) end]
rect m1 $gCL [expr {$yPad(xmcl) - 0.115}] [expr {$dCL + 0.115}] [expr {$yDiff + 0.13}]

# risers between the two channels, in the gap that the two wells keep
set xRiser(G) [expr {[lindex $xs(xmfoff) end] + 0.6}]
set xRiser(X) [expr {$xRiser(G) + 0.5}]
set xRiser(VDD) [expr {$xRiser(X) + 0.5}]
set wellA0 0.6
set wellA1 [expr {[lindex $xs(xmfoff) end] + 0.145 + 0.18 + 0.025}]

# ---------------------------------------------------------------- VNW well
# XMF next to the risers that bring X to its gate; XCW beyond it (its gate on VDD)
set xVnw [expr {$xRiser(VDD) + 0.6}]
device xmf $xVnw
device xcw [expr {[lindex $xs(xmf) end] + $gap}]
set wellB0 [expr {$xVnw - 0.145 - 0.18 - 0.025}]
set wellB1 [expr {[lindex $xs(xcw) end] + 0.145 + 0.18 + 0.085}]
if {$wellB0 - $wellA1 < 1.27} { error "n-wells closer than 1.27 um" }

# ---------------------------------------------------------------- enable NMOS
# XMFEN by XMF, its tap 0.7 um from the VNW well, which keeps the p+ implant of tap and
# well device apart; XMEN under the resistors' far end
device xmfen [expr {$wellB1 + 1.0}]
set width 105.71
set xB [expr {$width - 1.21}]
device xmen [expr {$xB - [pitch xmen]}]

# ---------------------------------------------------------------- wells and taps
rect nwell $wellA0 [expr {$yDiff - 0.6}] $wellA1 [expr {$yTap + 0.205 + 0.18}]
rect nwell $wellB0 [expr {$yDiff - 0.6}] $wellB1 [expr {$yTap + 0.205 + 0.18}]
tap nsd [expr {$wellA0 + 0.18}] [expr {$wellA1 - 0.18}]
tap nsd [expr {$wellB0 + 0.18}] [expr {$wellB1 - 0.18}]
tap psd [expr {[lindex $xs(xmfen) 0] - 0.3}] [expr {[lindex $xs(xmfen) end] + 0.3}]
tap psd [expr {[lindex $xs(xmen) 0] - 0.3}] [expr {[lindex $xs(xmen) 0] + 0.3}]

foreach name [array names size] {
    strapup $name
    gatedown $name
}

# risers, each from its lower track to its upper one
foreach net {G X VDD} {
    set x $xRiser($net)
    rect m1 [expr {$x - 0.13}] $down($net) [expr {$x + 0.13}] $up($net)
    via1 $x $down($net)
    via1 $x $up($net)
    lappend onDown($net) $x
    lappend onUp($net) $x
}

# ---------------------------------------------------------------- resistors
# One generator cell: eleven bodies w=0.35 l=100, turned to run along x, its p+ guard
# ring on VSS. Body b (0 lowest) sits at y = yRes + (b - 5) 0.83. Bodies 0 and 10 are
# dummies, both ends on the ring. The string runs from VDD at the left end of body 1
# through R1A..R1F (bodies 1 to 6) to G at the left, R2 (body 7) to X at the right, and
# XRB as two bodies in series (8 and 9, l=100 each) back to B at the right: one straight
# 200 um body would double the block's width.
set yRes 16.16
set xRes [expr {$width / 2.0}]
set res [magic::gencell_makecell sky130::sky130_fd_pr__res_high_po_0p35 \
    w 0.35 l 100 nx 11 m 1 guard 1]
load hs_wellbias
box 0 0 0 0
getcell $res 270 child 0 0 parent [format %.3fum $xRes] [format %.3fum $yRes]
proc ybody {b} { expr {$::yRes + ($b - 5) * 0.83} }
set padL0 [expr {$xRes - 52.05}]
set padL1 [expr {$xRes - 49.945}]
set padR0 [expr {$xRes + 49.945}]
set padR1 [expr {$xRes + 52.05}]

# series joints: end contacts of neighbouring bodies merged on metal1
proc joint {b x1 x2} {
    rect m1 $x1 [expr {[ybody $b] - 0.125}] $x2 [expr {[ybody [expr {$b + 1}]] + 0.125}]
}
foreach b {2 4 6 8} { joint $b $padL0 $padL1 }
foreach b {1 3 5 7} { joint $b $padR0 $padR1 }

# dummies to the ring on local interconnect
set ringL [expr {$xRes - 52.645}]
set ringR [expr {$xRes + 52.645}]
foreach b {0 10} {
    rect li [expr {$ringL - 0.085}] [expr {[ybody $b] - 0.175}] [expr {$padL0 + 0.1}] [expr {[ybody $b] + 0.175}]
    rect li [expr {$padR1 - 0.1}] [expr {[ybody $b] - 0.175}] [expr {$ringR + 0.085}] [expr {[ybody $b] + 0.175}]
}

# VSS: metal1 along the ring's lower side; the NMOS sources rise to it
set yRing [expr {$yRes - 4.89}]
rect m1 [expr {$ringL + 0.2}] [expr {$yRing - 0.115}] [expr {$ringR - 0.2}] [expr {$yRing + 0.115}]
rect mcon [expr {$ringL + 0.3}] [expr {$yRing - 0.085}] [expr {$ringR - 0.3}] [expr {$yRing + 0.085}]
pin VSS m1 [expr {$ringL + 0.2}] [expr {$yRing - 0.115}] [expr {$ringR - 0.2}] [expr {$yRing + 0.115}]
foreach name {xmfen xmen} {
    set x [lindex $xs($name) [lsearch $strips($name) VSS]]
    rect m1 [expr {$x - 0.115}] [expr {$yDiff + [W $name] - 0.1}] [expr {$x + 0.115}] [expr {$yRing + 0.1}]
    at mcon $x $yTap 0.17 0.17
}

# drops on metal2 from the string's taps to the tracks: VDD and G at the left end (the
# G track starts right of the VDD drop), X and B at the right end (every track stops
# short of the B drop)
set xDrop(VDD) [expr {$padL0 + 0.8}]
set xDrop(G) [expr {$padL0 + 1.8}]
set xDrop(X) [expr {$padR0 + 0.6}]
set xDrop(B) $xB
set yTapOf(VDD) [ybody 1]
set yTapOf(G) [expr {([ybody 6] + [ybody 7]) / 2.0}]
set yTapOf(X) [expr {([ybody 7] + [ybody 8]) / 2.0}]
set yTapOf(B) [ybody 9]
foreach net {VDD G X} {
    via1x $xDrop($net) $yTapOf($net)
    rect m2 [expr {$xDrop($net) - 0.13}] $up($net) [expr {$xDrop($net) + 0.13}] $yTapOf($net)
    lappend onUp($net) $xDrop($net)
}
via1x $xB $yTapOf(B)
rect m2 [expr {$xB - 0.13}] $yB [expr {$xB + 0.13}] $yTapOf(B)

# ---------------------------------------------------------------- tracks
foreach net [array names up] {
    set l [lsort -real $onUp($net)]
    track $up($net) [lindex $l 0] [lindex $l end]
}
foreach net [array names down] {
    set l [lsort -real $onDown($net)]
    track $down($net) [lindex $l 0] [lindex $l end]
}

# ports on the tracks
foreach {net ch} {VDD up VNW up} {
    set l [lsort -real $onUp($net)]
    set y $up($net)
    pin $net m2 [lindex $l 0] [expr {$y - 0.13}] [lindex $l end] [expr {$y + 0.13}]
}
set l [lsort -real $onDown(EN)]
pin EN m2 [lindex $l 0] [expr {$down(EN) - 0.13}] [lindex $l end] [expr {$down(EN) + 0.13}]

# ---------------------------------------------------------------- output
set height [expr {$yRes + 5.1}]
puts [format "hs_wellbias: %.3f x %.3f um, %.2f um2" $width $height [expr {$width * $height}]]
gds write hs_wellbias.gds
cd $root
quit -noprompt
