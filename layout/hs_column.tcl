# Sense column layout

# device sizes: kind, W, L (um), and fingers where a device is split
array set size {
    pull    {sky130_fd_pr__pfet_01v8 2    0.15}
    equal   {sky130_fd_pr__pfet_01v8 0.42 0.15}
    muxp    {sky130_fd_pr__pfet_01v8 1.5  0.3}
    muxn    {sky130_fd_pr__nfet_01v8 0.42 1}
    tail    {sky130_fd_pr__nfet_01v8 1    0.25}
    input   {sky130_fd_pr__nfet_01v8 2.5    0.25 4}
    latchn  {sky130_fd_pr__nfet_01v8 4  0.25}
    latchp  {sky130_fd_pr__pfet_01v8_lvt 0.7 0.35}
    reset   {sky130_fd_pr__pfet_01v8 0.42 0.15}
    decap   {sky130_fd_pr__pfet_01v8 4    5}
}

# outline and vertical lines (x of centres)
set width 5.0
set bitline {BL0 0.5 BLB0 2.0 BL1 3.0 BLB1 4.5}

set root [pwd]
source [file join $root layout common.tcl]
file mkdir build/layout
cd build/layout
drc off
load hs_column -silent
box 0 0 0 0

# gate centre to diffusion contact centre, single finger
proc reach {name} { expr {[L $name] / 2.0 + 0.145} }

# finger pitch of a multi-finger device; the generator stretches gates under 0.185 um
proc pitch {name} {
    set half [expr {max([L $name], 0.185) / 2.0}]
    set half [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
    expr {2.0 * $half + 0.29}
}

# via2 and via3 with their metal (via1 is in common.tcl)
proc via2 {x y} { at m2 $x $y 0.28 0.37; at m3 $x $y 0.33 0.73; at via2 $x $y 0.28 0.28 }
proc via3 {x y} { at m3 $x $y 0.38 0.64; at m4 $x $y 0.33 0.33; at via3 $x $y 0.32 0.32 }
proc stack {x y} { via1 $x $y; via2 $x $y; via3 $x $y }

# via from a local-interconnect contact strip up to metal2
proc strapvia {x y} { at mcon $x $y 0.17 0.17; via1 $x $y }

# generated device cells, one per size and option set
proc devcell {name args} {
    set key [list $name {*}$args]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sky130::[kind $name] \
            w [W $name] l [L $name] nf 1 guard 0 {*}$args]
        load hs_column
    }
    return $::cells($key)
}

# place a device with its gate centre at (x, y); the generator centres its outline,
# so a gate with its poly contact on one side only sits off the cell's origin
proc device {name x y {orient 0} args} {
    set cell [devcell $name {*}$args]
    set opts [dict merge {topc 1 botc 1} $args]
    set shift [expr {([pmos $name] ? 0.32 : 0.275) + 0.165 - 0.13}]
    set half [expr {round($shift / 2.0 / 0.005 + 1e-6) * 0.005}]
    set dy [expr {([dict get $opts botc] - [dict get $opts topc]) * $half}]
    switch $orient {
        0   { set ox 0; set oy $dy }
        90  { set ox $dy; set oy 0 }
        180 { set ox 0; set oy [expr {-$dy}] }
        270 { set ox [expr {-$dy}]; set oy 0 }
    }
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent [format %.3fum [expr {$x - $ox}]] [format %.3fum [expr {$y - $oy}]]
}

# a tap strip, psd to VSS or nsd to a well; its metal1 runs across the whole width.
# The diffusion stops 0.32 um short of each side, so that the implants of two
# abutted columns keep their spacing.
proc tap {type y} {
    set contact [expr {$type eq "psd" ? "psc" : "nsc"}]
    rect $type 0.32 [expr {$y - 0.205}] [expr {$::width - 0.32}] [expr {$y + 0.205}]
    rect li 0.38 [expr {$y - 0.085}] [expr {$::width - 0.38}] [expr {$y + 0.085}]
    rect m1 0 [expr {$y - 0.165}] $::width [expr {$y + 0.165}]
    rect $contact 0.44 [expr {$y - 0.085}] [expr {$::width - 0.44}] [expr {$y + 0.085}]
    rect mcon 0.47 [expr {$y - 0.085}] [expr {$::width - 0.47}] [expr {$y + 0.085}]
}

# a gate line across the whole width
proc gateline {y} { rect m1 0 [expr {$y - 0.115}] $::width [expr {$y + 0.115}] }

# vertical wire on metal2 (x centre)
proc vwire {x y1 y2 {w 0.14}} { rect m2 [expr {$x - $w / 2.0}] $y1 [expr {$x + $w / 2.0}] $y2 }

# horizontal wire on metal1 (y centre)
proc hwire {y x1 x2 {h 0.23}} { rect m1 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}] }

# ---------------------------------------------------------------- floorplan
# From the bottom: the VNW well (VNW tap, well decap, PMOS latch between two VDD lines),
# VSS tap, NMOS latch, VSS tap, the reset PMOS in a VDD well, SAE, tail, VSS tap, input pair, VSS tap,
# mux NMOS, and the VDD well of the mux PMOS, equalisers and pull-ups.
dict for {net x} $bitline { set xb($net) $x }

# SA node columns, taken from the latch: source, gate, drain
set xXN [expr {2.5 - 0.44}]
set xXP [expr {2.5 + 0.44}]
set xOUTN [expr {$xXN - 2 * [reach latchn]}]
set xOUTP [expr {$xXP + 2 * [reach latchn]}]
set xINP 0.72
set xINN [expr {$width - $xINP}]
set xStrapL 0.21
set xStrapR [expr {$width - 0.21}]

# ---------------------------------------------------------------- VNW well: tap and decap
set wellA0 0.64
set yTapV [expr {$wellA0 + 0.18 + 0.205}]
tap nsd $yTapV
pin VNW m1 0 [expr {$yTapV - 0.165}] $width [expr {$yTapV + 0.165}]

# decap turned so that its 5 um length runs upwards, gate contact on the right
set reachDecap [reach decap]
set yDecap [expr {$yTapV + 0.205 + 0.3 + 0.145 + $reachDecap}]
set xDecapPad [expr {$width - 0.37}]
set xDecap [expr {$xDecapPad - [padreach decap]}]
device decap $xDecap $yDecap 90 topc 1 botc 0
set yDecapLow [expr {$yDecap - $reachDecap}]
set yDecapHigh [expr {$yDecap + $reachDecap}]
set xDecapL [expr {$xDecap - [W decap] / 2.0}]
set xDecapR [expr {$xDecap + [W decap] / 2.0}]
rect m1 [expr {$xDecapL + 0.2}] $yTapV [expr {$xDecapR - 0.2}] $yDecapLow
rect m1 0.12 $yDecapLow [expr {$xDecapL + 0.2}] $yDecapHigh
hwire $yDecap $xDecapPad $xStrapR

# VDD line for the decap gate and the PMOS latch sources
set yVddA [expr {$yDecapHigh + 0.115 + 0.14 + 0.16}]
rect m1 0 [expr {$yVddA - 0.16}] $width [expr {$yVddA + 0.16}]

# ---------------------------------------------------------------- PMOS latch
# Each gate's contact faces away from the other's, so the two cross-couplings run
# on separate lines, the same length, and never cross.
set yPBottom [expr {$yVddA + 0.16 + 0.14 + 0.16}]
set yLatchP [expr {$yPBottom + [padreach latchp]}]
set yPTop [expr {$yLatchP + [padreach latchp]}]
set gLatchP [expr {$xOUTN + [reach latchp]}]
device latchp $gLatchP $yLatchP 0 topc 1 botc 0
device latchp [expr {$width - $gLatchP}] $yLatchP 0 topc 0 botc 1
hwire $yPTop [expr {$gLatchP - 0.145}] [expr {$xOUTP + 0.13}]
hwire $yPBottom [expr {$xOUTN - 0.13}] [expr {$width - $gLatchP + 0.145}]
via1 $xOUTP $yPTop
via1 $xOUTN $yPBottom
rect m1 [expr {$xOUTP - 0.13}] $yLatchP [expr {$xOUTP + 0.13}] $yPTop
rect m1 [expr {$xOUTN - 0.13}] $yPBottom [expr {$xOUTN + 0.13}] $yLatchP
via1 $xOUTN $yLatchP
via1 $xOUTP $yLatchP

# a second VDD line over the latch, at the same spacing, so that OUTP's line on top sees
# what OUTN's sees below; the sources run up to it, crossing both lines alike
set yVddB [expr {$yPTop + 0.115 + 0.185 + 0.16}]
rect m1 0 [expr {$yVddB - 0.16}] $width [expr {$yVddB + 0.16}]
set xSrcL [expr {$gLatchP + [reach latchp]}]
set xSrcR [expr {$width - $xSrcL}]
foreach x [list $xSrcL $xSrcR] {
    via1 $x $yLatchP
    vwire $x $yVddA $yVddB
    via1 $x $yVddA
    via1 $x $yVddB
}

# VSS tap under the NMOS latch, the mirror of the one over it
set yTapA [expr {$yVddB + 0.16 + 0.14 + 0.165}]
set wellA1 [expr {$yTapA - 0.205 - 0.13}]
rect nwell 0 $wellA0 $width $wellA1
tap psd $yTapA

# ---------------------------------------------------------------- NMOS latch
set yLatchN [expr {$yTapA + 0.085 + 0.235 + 0.205 + [padreach latchn]}]
set gLatchN [expr {$xXN - [reach latchn]}]
device latchn $gLatchN $yLatchN 0 topc 1 botc 0
device latchn [expr {$width - $gLatchN}] $yLatchN 0 topc 0 botc 1
set yNTop [expr {$yLatchN + [padreach latchn]}]
set yNBottom [expr {$yLatchN - [padreach latchn]}]
hwire $yNTop [expr {$gLatchN - 0.145}] [expr {$xOUTP + 0.13}]
hwire $yNBottom [expr {$xOUTN - 0.13}] [expr {$width - $gLatchN + 0.145}]
via1 $xOUTP $yNTop
via1 $xOUTN $yNBottom
rect m1 [expr {$xOUTP - 0.13}] $yLatchN [expr {$xOUTP + 0.13}] $yNTop
rect m1 [expr {$xOUTN - 0.13}] $yNBottom [expr {$xOUTN + 0.13}] $yLatchN
foreach x [list $xOUTN $xXN $xXP $xOUTP] { via1 $x $yLatchN }

# XN and XP leave upwards across OUTP's line; stubs across OUTN's line balance them
foreach x [list $xXN $xXP] { vwire $x [expr {$yNBottom - 0.25}] $yLatchN }

# outputs leave downwards on metal2, under the grounded metal3 sheet that keeps the
# bitlines off them
foreach {net x} [list OUTN $xOUTN OUTP $xOUTP] {
    vwire $x 0 $yLatchN 0.3
    pin $net m2 [expr {$x - 0.15}] 0 [expr {$x + 0.15}] 0.3
}

# ---------------------------------------------------------------- VSS tap
set yTapB [expr {max($yNTop + 0.16 + 0.14 + 0.165, $yLatchN + [W latchn] / 2.0 + 0.3 + 0.205)}]
set yTapB [expr {max($yTapB, $yNTop + 0.085 + 0.235 + 0.205)}]
tap psd $yTapB
pin VSS m1 0 [expr {$yTapB - 0.165}] $width [expr {$yTapB + 0.165}]

# ---------------------------------------------------------------- reset PMOS (VDD well)
set wellC0 [expr {$yTapB + 0.205 + 0.13}]
set yTapC [expr {$wellC0 + 0.18 + 0.205}]
tap nsd $yTapC
set yReset [expr {$yTapC + 0.205 + 0.3 + [W reset] / 2.0}]
set ySAEr [expr {$yReset + [padreach reset]}]
set gReset [reach reset]
# the outer resets' drains keep the diffusion spacing to the inner ones' (a shorter latch
# brings OUTN and OUTP inwards); their vias overlap the output wires
set xRstN [expr {min($xOUTN, $xXN - 0.58)}]
set xRstP [expr {max($xOUTP, $xXP + 0.58)}]
device reset [expr {$xRstN - $gReset}] $yReset 0 topc 1 botc 0
device reset [expr {$xXN + $gReset}] $yReset 0 topc 1 botc 0
device reset [expr {$xXP - $gReset}] $yReset 0 topc 1 botc 0
device reset [expr {$xRstP + $gReset}] $yReset 0 topc 1 botc 0

# the two inner gates share a source, so their poly contacts join
rect poly [expr {$xXN + $gReset}] [expr {$yReset + [W reset] / 2.0 + 0.08}] [expr {$xXP - $gReset}] [expr {$ySAEr + 0.165}]
rect li [expr {$xXN + $gReset}] [expr {$ySAEr - 0.085}] [expr {$xXP - $gReset}] [expr {$ySAEr + 0.085}]
foreach x [list [expr {$xRstN - 2 * $gReset}] 2.5 [expr {$xRstP + 2 * $gReset}]] {
    rect m1 [expr {$x - 0.1}] $yTapC [expr {$x + 0.1}] $yReset
}
foreach x [list $xRstN $xXN $xXP $xRstP] { via1 $x $yReset }
set wellC1 [expr {$ySAEr + 0.345}]
rect nwell 0 $wellC0 $width $wellC1

# OUTN and OUTP from the PMOS latch to the reset
vwire $xOUTN $yLatchP $yReset
vwire $xOUTP $yLatchP $yReset

# ---------------------------------------------------------------- tail
# Its poly contact faces the reset's, so one SAE band serves both.
set yTail [expr {max($wellC1 + 0.34 + [W tail] / 2.0, $ySAEr + 0.165 + 0.21 + 0.165 + [padreach tail])}]
set ySAEt [expr {$yTail - [padreach tail]}]
set xTailD 2.5
set xTail [expr {$xTailD + [reach tail]}]
set xTailS [expr {$xTail + [reach tail]}]
device tail $xTail $yTail 0 topc 0 botc 1
rect m1 0 [expr {$ySAEr - 0.115}] $width [expr {$ySAEt + 0.115}]
pin SAE m1 0 [expr {$ySAEr - 0.115}] $width [expr {$ySAEt + 0.115}]
via1 $xTailD $yTail

set yTapE [expr {$yTail + [W tail] / 2.0 + 0.3 + 0.205}]
tap psd $yTapE
rect m1 [expr {$xTailS - 0.1}] $yTail [expr {$xTailS + 0.1}] $yTapE
# its mirror, so that XN passes the same VSS metal as XP does
rect m1 [expr {$width - $xTailS - 0.1}] [expr {$yTail - [W tail] / 2.0}] [expr {$width - $xTailS + 0.1}] $yTapE

# ---------------------------------------------------------------- input pair
# Fingers up to 2.3 um wide: one diffusion of 2n + 2 fingers, turned so that they
# stack upwards, paired ABBA with shared drains, a dummy at each end tied to TAIL.
# Wider fingers: a cross-quad, two rows of four, AABB along the first and BBAA along the
# second, each like pair on a shared drain, a dummy at each end, off, its gate and outer
# strip on VSS so that it adds no junction or gate to TAIL (the outer strips reach the
# tap below or above their row).
# The generator puts the poly contacts of alternate fingers on alternate sides. The
# contact strips carry only local interconnect, so that XN, XP and TAIL do not couple
# along full metal1 strips.
set nIn [fingers input]
set pIn [pitch input]
set wIn [W input]
if {$wIn <= 2.3} {
    set nf [expr {2 * $nIn + 2}]
    set halfIn [expr {$nf * $pIn / 2.0 + 0.145}]
    set yIn [expr {$yTapE + 0.205 + 0.3 + $halfIn}]
    set cellIn [magic::gencell_makecell sky130::[kind input] w [W input] l [L input] nf $nf \
        guard 0 viasrc 0 viadrn 0]
    load hs_column
    box 0 0 0 0
    getcell $cellIn 90 child 0 0 parent 2.5um [format %.3fum $yIn]

    # finger order: dummy, pairs A B B A A B B A ..., dummy
    set order {D}
    for {set pair 0} {$pair < $nIn} {incr pair} {
        set side [expr {($pair % 4 == 0 || $pair % 4 == 3) ? "A" : "B"}]
        lappend order $side $side
    }
    lappend order D

    # contact j at y = yIn - (j - nf/2) * pitch: TAIL, then drain, TAIL, drain ... TAIL
    for {set j 0} {$j <= $nf} {incr j} {
        set y [expr {$yIn - ($j - $nf / 2.0) * $pIn}]
        if {$j == 0 || $j == $nf || $j % 2 == 1} {
            strapvia 2.5 $y
        } else {
            set drain [expr {[lindex $order $j] eq "A" ? $xXN : $xXP}]
            strapvia $drain $y
            lappend yDrain([lindex $order $j]) $y
        }
    }
    set yInTop [expr {$yIn + $nf / 2.0 * $pIn}]
    vwire 2.5 $yTail $yInTop
    vwire $xXN $yLatchN [lindex [lsort -real $yDrain(A)] end]
    vwire $xXP $yLatchN [lindex [lsort -real $yDrain(B)] end]

    # gates: even fingers have their contact on the left, odd ones on the right
    set xPadL [expr {2.5 - [padreach input]}]
    set xPadR [expr {2.5 + [padreach input]}]
    foreach v {lowINP lowINN lowTrackL lowTrackR highTrackL highTrackR} { set $v $yIn }
    for {set k 0} {$k < $nf} {incr k} {
        set y [expr {$yIn - ($k + 0.5 - $nf / 2.0) * $pIn}]
        set left [expr {$k % 2 == 0}]
        set gate [lindex $order $k]
        set xPad [expr {$left ? $xPadL : $xPadR}]
        if {$gate eq "D"} {
            # dummy gate to its outer contact, which is TAIL
            set yOuter [expr {$k == 0 ? $y + $pIn / 2.0 : $y - $pIn / 2.0}]
            set xIn [expr {$left ? $xPadL + 0.6 : $xPadR - 0.6}]
            rect li [expr {$xPad - 0.085}] [expr {min($y, $yOuter)}] [expr {$xPad + 0.085}] [expr {max($y, $yOuter)}]
            rect li [expr {min($xPad, $xIn) - 0.085}] [expr {$yOuter - 0.085}] [expr {max($xPad, $xIn) + 0.085}] [expr {$yOuter + 0.085}]
            at m1 $xPad $y 0.26 0.36
            continue
        }
        # left: INN on the pad track, INP outside; right: INP on the pad track, INN outside
        if {$left && $gate eq "B"} {
            via1 $xPadL $y
            set lowTrackL [expr {min($lowTrackL, $y)}]
            set highTrackL [expr {max($highTrackL, $y)}]
        } elseif {$left} {
            hwire $y $xINP $xPadL
            via1 $xINP $y
            set lowINP [expr {min($lowINP, $y)}]
        } elseif {$gate eq "A"} {
            via1 $xPadR $y
            set lowTrackR [expr {min($lowTrackR, $y)}]
            set highTrackR [expr {max($highTrackR, $y)}]
        } else {
            hwire $y $xPadR $xINN
            via1 $xINN $y
            set lowINN [expr {min($lowINN, $y)}]
        }
    }

    # pad tracks, crossed over to the far side on metal3
    set yLinkP [expr {$yIn + 0.5}]
    set yLinkN [expr {$yIn - 0.5}]
    set xTrackP $xPadR
    set xTrackN $xPadL
    vwire $xPadR [expr {min($lowTrackR, $yLinkP)}] [expr {max($highTrackR, $yLinkP)}]
    vwire $xPadL [expr {min($lowTrackL, $yLinkN)}] [expr {max($highTrackL, $yLinkN)}]
    via2 $xPadR $yLinkP
    via2 $xINP $yLinkP
    rect m3 $xINP [expr {$yLinkP - 0.15}] $xPadR [expr {$yLinkP + 0.15}]
    via2 $xPadL $yLinkN
    via2 $xINN $yLinkN
    rect m3 $xPadL [expr {$yLinkN - 0.15}] $xINN [expr {$yLinkN + 0.15}]
    set yTapF [expr {$yIn + $halfIn + 0.3 + 0.205}]
} else {
    set nRows [expr {$nIn / 2}]
    if {$nRows != 2} { error "the input pair is drawn as two rows: four fingers a side" }
    set rowStep [expr {$wIn + 2 * 0.275 + 0.52}]
    set yRow0 [expr {$yTapE + 0.205 + 0.235 + 0.085 + 0.275 + $wIn / 2.0}]
    set cellRow [magic::gencell_makecell sky130::[kind input] w $wIn l [L input] nf 6 \
        guard 0 viasrc 0 viadrn 0 viagate 0]
    load hs_column

    # columns: pad tracks inside the outer ones, XN and XP over the TAIL strips beside
    # the drains, each reached from its drain in one row by a short step and in the
    # other by a long one
    # longer fingers would take the spines outwards: held at 1.05 um from the middle at most,
    # still over the row, and the pad tracks keep metal2 spacing to the spines' wires and vias
    # and to INP's and INN's wires outside them
    set spine(XN) [expr {max(2.5 - 2 * $pIn, 1.45)}]
    set spine(XP) [expr {$width - $spine(XN)}]
    set xTrackN [expr {min(1.12, $spine(XN) - 0.35)}]
    set xTrackP [expr {$width - $xTrackN}]
    set drainOf(A) XN
    set drainOf(B) XP
    set highSpine $yRow0
    foreach v {lowINP lowINN lowTrackL lowTrackR highTrackL highTrackR} { set $v $yRow0 }
    for {set r 0} {$r < $nRows} {incr r} {
        set y [expr {$yRow0 + $r * $rowStep}]
        box 0 0 0 0
        getcell $cellRow child 0 0 parent 2.5um [format %.3fum $y]
        set first [expr {$r % 2 == 0 ? "A" : "B"}]
        set second [expr {$r % 2 == 0 ? "B" : "A"}]
        set order [list D $first $first $second $second D]
        for {set j 0} {$j <= 6} {incr j} { set xc($j) [expr {2.5 + ($j - 3) * $pIn}] }

        # TAIL: the three inner source strips on a bar across the middle; the dummies'
        # outer strips are VSS, on local interconnect to the tap beyond the row
        hwire $y [expr {$xc(1) - 0.145}] [expr {$xc(5) + 0.145}]
        foreach j {1 3 5} { at mcon $xc($j) $y 0.17 0.17 }
        foreach j {0 6} {
            if {$r == 0} {
                rect li [expr {$xc($j) - 0.085}] [expr {$yTapE - 0.085}] [expr {$xc($j) + 0.085}] [expr {$y - $wIn / 2.0 + 0.2}]
            } elseif {$r == $nRows - 1} {
                set yTapAbove [expr {$y + $wIn / 2.0 + 0.275 + 0.085 + 0.235 + 0.205}]
                rect li [expr {$xc($j) - 0.085}] [expr {$y + $wIn / 2.0 - 0.2}] [expr {$xc($j) + 0.085}] [expr {$yTapAbove + 0.085}]
            }
        }
        via1 2.5 $y
        set yTailTop $y

        # drains: one shared strip a pair, out to its column above or below the bar
        foreach net [list $drainOf($first) $drainOf($second)] x [list $xc(2) $xc(4)] {
            set yd [expr {$y + ($net eq "XN" ? -0.6 : 0.6) * ($r % 2 == 0 ? 1 : -1)}]
            at mcon $x $yd 0.17 0.17
            hwire $yd [expr {min($x, $spine($net)) - 0.145}] [expr {max($x, $spine($net)) + 0.145}]
            via1 $spine($net) $yd
            set highSpine [expr {max($highSpine, $yd)}]
        }

        # gates: even fingers contact below, odd ones above; the two left of the middle
        # go out to the left tracks, the two right of it to the right tracks
        for {set k 0} {$k < 6} {incr k} {
            set xg [expr {2.5 + ($k - 2.5) * $pIn}]
            set yg [expr {$k % 2 == 0 ? $y - $wIn / 2.0 - 0.275 : $y + $wIn / 2.0 + 0.275}]
            set gate [lindex $order $k]
            if {$gate eq "D"} {
                # dummy gate to its outer contact, which is VSS: the dummy is off
                set xs [expr {$k == 0 ? $xc(0) : $xc(6)}]
                set yStrip [expr {$k == 0 ? $y - $wIn / 2.0 + 0.2 : $y + $wIn / 2.0 - 0.2}]
                rect li [expr {$xs - 0.085}] [expr {min($yg, $yStrip)}] [expr {$xs + 0.085}] [expr {max($yg, $yStrip)}]
                rect li [expr {min($xs, $xg) - 0.085}] [expr {$yg - 0.085}] [expr {max($xs, $xg) + 0.085}] [expr {$yg + 0.085}]
                continue
            }
            at mcon $xg $yg 0.17 0.17
            if {$k == 1 || $k == 2} {
                set xt [expr {$gate eq "A" ? $xINP : $xTrackN}]
                hwire $yg $xt [expr {$xg + 0.145}]
            } else {
                set xt [expr {$gate eq "A" ? $xTrackP : $xINN}]
                hwire $yg [expr {$xg - 0.145}] $xt
            }
            via1 $xt $yg
            if {$xt == $xINP} { set lowINP [expr {min($lowINP, $yg)}] }
            if {$xt == $xINN} { set lowINN [expr {min($lowINN, $yg)}] }
            if {$xt == $xTrackN} {
                set lowTrackL [expr {min($lowTrackL, $yg)}]
                set highTrackL [expr {max($highTrackL, $yg)}]
            }
            if {$xt == $xTrackP} {
                set lowTrackR [expr {min($lowTrackR, $yg)}]
                set highTrackR [expr {max($highTrackR, $yg)}]
            }
        }
    }
    set yRowTop [expr {$yRow0 + ($nRows - 1) * $rowStep}]

    # pad tracks, crossed over to the far side on metal3
    set yLinkP $yRow0
    set yLinkN $yRowTop
    vwire $xTrackP [expr {min($lowTrackR, $yLinkP)}] [expr {max($highTrackR, $yLinkP)}]
    vwire $xTrackN [expr {min($lowTrackL, $yLinkN)}] [expr {max($highTrackL, $yLinkN)}]
    via2 $xTrackP $yLinkP
    via2 $xINP $yLinkP
    rect m3 $xINP [expr {$yLinkP - 0.15}] $xTrackP [expr {$yLinkP + 0.15}]
    via2 $xTrackN $yLinkN
    via2 $xINN $yLinkN
    rect m3 $xTrackN [expr {$yLinkN - 0.15}] $xINN [expr {$yLinkN + 0.15}]

    # XN and XP down to the tap under the pair, where they step to the latch's columns
    vwire 2.5 $yTail $yTailTop
    foreach net {XN XP} x [list $xXN $xXP] {
        vwire $spine($net) [expr {$yTapE - 0.07}] $highSpine
        rect m2 [expr {min($x, $spine($net)) - 0.07}] [expr {$yTapE - 0.07}] [expr {max($x, $spine($net)) + 0.07}] [expr {$yTapE + 0.07}]
        vwire $x $yLatchN [expr {$yTapE + 0.07}]
    }
    set yTapF [expr {$yRowTop + $wIn / 2.0 + 0.275 + 0.085 + 0.235 + 0.205}]
}

# ---------------------------------------------------------------- VSS tap over the pair
tap psd $yTapF

# ---------------------------------------------------------------- mux NMOS
# Turned, one under each bitline: bitline contact above, SA input below. The outer
# two sit 50 nm inwards, for the implant spacing to the next column's.
set rMuxN [reach muxn]
set xMuxN(BL0) [expr {$xb(BL0) + 0.05}]
set xMuxN(BLB0) $xb(BLB0)
set xMuxN(BL1) $xb(BL1)
set xMuxN(BLB1) [expr {$xb(BLB1) - 0.05}]
set yS0 [expr {$yTapF + 0.205 + 0.3 + $rMuxN + 0.145}]
set yS1 [expr {$yS0 + 2 * ($rMuxN + 0.145) + 0.3}]
device muxn $xMuxN(BL0) $yS0 90 topc 1 botc 0 polycov 30 viagate 30
device muxn $xMuxN(BLB0) $yS0 90 topc 1 botc 0 polycov 30 viagate 30
device muxn $xMuxN(BL1) $yS1 270 topc 1 botc 0 polycov 30 viagate 30
device muxn $xMuxN(BLB1) $yS1 270 topc 1 botc 0 polycov 30 viagate 30
gateline $yS0
gateline $yS1
pin S0 m1 0 [expr {$yS0 - 0.115}] $width [expr {$yS0 + 0.115}]
pin S1 m1 0 [expr {$yS1 - 0.115}] $width [expr {$yS1 + 0.115}]
stack $xb(BL0) [expr {$yS0 + $rMuxN}]
stack $xb(BLB0) [expr {$yS0 + $rMuxN}]
stack $xb(BL1) [expr {$yS1 + $rMuxN}]
stack $xb(BLB1) [expr {$yS1 + $rMuxN}]

# SA inputs: collected on two columns, then jogged to the pair's outer tracks
set xMuxINP [expr {$xb(BL0) + 2 * [reach muxp]}]
set xMuxINN [expr {$width - $xMuxINP}]
hwire [expr {$yS0 - $rMuxN}] $xb(BL0) $xMuxINP
hwire [expr {$yS0 - $rMuxN}] $xb(BLB0) $xMuxINN
hwire [expr {$yS1 - $rMuxN}] $xMuxINP $xb(BL1)
hwire [expr {$yS1 - $rMuxN}] $xMuxINN $xb(BLB1)
foreach y [list [expr {$yS0 - $rMuxN}] [expr {$yS1 - $rMuxN}]] {
    via1 $xMuxINP $y
    via1 $xMuxINN $y
}
set yJog $yTapF
rect m2 [expr {$xINP - 0.07}] [expr {$yJog - 0.07}] [expr {$xMuxINP + 0.07}] [expr {$yJog + 0.07}]
rect m2 [expr {$xMuxINN - 0.07}] [expr {$yJog - 0.07}] [expr {$xINN + 0.07}] [expr {$yJog + 0.07}]
vwire $xINP $lowINP [expr {$yJog + 0.07}]
vwire $xINN $lowINN [expr {$yJog + 0.07}]

# ---------------------------------------------------------------- VDD well: mux PMOS
set rMuxP [reach muxp]
set yS0N [expr {$yS1 + $rMuxN + 0.145 + 0.34 + 0.345}]
set wellH0 [expr {$yS0N - 0.345}]
set yMux0 [expr {$yS0N + [padreach muxp]}]
set yMux1 [expr {$yMux0 + [W muxp] + 0.26 + 0.21}]
set yS1N [expr {$yMux1 + [padreach muxp]}]
device muxp [expr {$xb(BL0) + $rMuxP}] $yMux0 0 topc 0 botc 1
device muxp [expr {$xb(BLB0) + $rMuxP}] $yMux0 0 topc 0 botc 1
device muxp [expr {$xb(BL1) - $rMuxP}] $yMux1 0 topc 1 botc 0
device muxp [expr {$xb(BLB1) - $rMuxP}] $yMux1 0 topc 1 botc 0
gateline $yS0N
gateline $yS1N
pin S0_N m1 0 [expr {$yS0N - 0.115}] $width [expr {$yS0N + 0.115}]
pin S1_N m1 0 [expr {$yS1N - 0.115}] $width [expr {$yS1N + 0.115}]
stack $xb(BL0) $yMux0
stack $xb(BLB0) $yMux0
stack $xb(BL1) $yMux1
stack $xb(BLB1) $yMux1
via1 $xMuxINP $yMux0
hwire $yMux0 [expr {$xb(BLB0) + 2 * $rMuxP}] $xMuxINN
via1 $xMuxINN $yMux0
via1 $xMuxINN $yMux1
hwire $yMux1 $xMuxINP [expr {$xb(BL1) - 2 * $rMuxP}]
via1 $xMuxINP $yMux1
vwire $xMuxINP [expr {$yJog - 0.07}] $yMux1
vwire $xMuxINN [expr {$yJog - 0.07}] $yMux1

# ---------------------------------------------------------------- equalisers and pull-ups
set rEq [reach equal]
set yEq [expr {$yS1N + 0.085 + 0.235 + [W equal] / 2.0}]
set yEq [expr {max($yEq, $yS1N + 0.115 + 0.14 + max([W equal] / 2.0, 0.21))}]
set yPre [expr {$yEq + [padreach equal]}]
set yPull [expr {$yPre + [padreach pull]}]
set xEq0 [expr {($xb(BL0) + $xb(BLB0)) / 2.0}]
set xEq1 [expr {($xb(BL1) + $xb(BLB1)) / 2.0}]
device equal $xEq0 $yEq 0 topc 1 botc 0
device equal $xEq1 $yEq 0 topc 1 botc 0
hwire $yEq $xb(BL0) [expr {$xEq0 - $rEq}] 0.26
hwire $yEq [expr {$xEq0 + $rEq}] $xb(BLB0) 0.26
hwire $yEq $xb(BL1) [expr {$xEq1 - $rEq}] 0.26
hwire $yEq [expr {$xEq1 + $rEq}] $xb(BLB1) 0.26
set rPull [reach pull]
dict for {net x} $bitline {
    set toward [expr {($net eq "BL0" || $net eq "BL1") ? 1 : -1}]
    device pull [expr {$x + $toward * $rPull}] $yPull 0 topc 0 botc 1
    stack $x $yPull
    stack $x $yEq
}
gateline $yPre
pin PRE_N m1 0 [expr {$yPre - 0.115}] $width [expr {$yPre + 0.115}]

# the poly contacts of one gate line join
rect poly [expr {$xb(BL0) + $rPull - 0.165}] [expr {$yPre - 0.165}] [expr {$xb(BLB1) - $rPull + 0.165}] [expr {$yPre + 0.165}]

set yTapH [expr {$yPull + [W pull] / 2.0 + 0.3 + 0.205}]
tap nsd $yTapH
pin VDD m1 0 [expr {$yTapH - 0.165}] $width [expr {$yTapH + 0.165}]
dict for {net x} $bitline {
    set toward [expr {($net eq "BL0" || $net eq "BL1") ? 1 : -1}]
    set xs [expr {$x + 2 * $toward * $rPull}]
    rect m1 [expr {$xs - 0.1}] $yPull [expr {$xs + 0.1}] $yTapH
}
set wellH1 [expr {$yTapH + 0.205 + 0.18}]
rect nwell 0 $wellH0 $width $wellH1
set height [expr {$wellH1 + 0.64}]

# ---------------------------------------------------------------- supply straps
# VDD: up both edges alike, so that the two halves of the SA see the same supply metal;
# narrower past the bitline vias of the mux and precharge. The straps start at the bottom
# edge, where the output latch under the column meets them. Every via pad keeps 0.07 um
# from the side, so that two abutted columns keep metal2's 0.14 um spacing.
set yVddTop [expr {$yTapF + 0.5}]
foreach {x xn xv} [list $xStrapL 0.14 0.2 $xStrapR [expr {$width - 0.14}] [expr {$width - 0.2}]] {
    vwire $x 0 $yVddTop 0.28
    vwire $xn $yVddTop $yTapH 0.14
    foreach y [list $yVddA $yVddB $yTapC] { via1 $x $y }
    via1 $xv $yTapH
}
via1 $xStrapR $yDecap

# VSS: a metal3 sheet over the whole SA, under the metal4 bitlines, so that the bitlines
# (pair 0 both on the left) couple to ground rather than to one side of the SA. It opens
# round the input crossovers, joined past their ends, and drops to the p taps on the axis.
# Gaps of 0.4 um to the crossovers' via pads. The sheet runs to both sides, so that it
# joins the next column's; their crossover pads sit 0.55 um in from the sides.
set gap 0.4
set xS0 0
set xS1 $width
set yP0 [expr {$yLinkP - 0.365 - $gap}]
set yP1 [expr {$yLinkP + 0.365 + $gap}]
set yN0 [expr {$yLinkN - 0.365 - $gap}]
set yN1 [expr {$yLinkN + 0.365 + $gap}]
rect m3 $xS0 0 $xS1 $yP0
rect m3 [expr {max($xTrackP, $xINP) + 0.165 + $gap}] $yP0 $xS1 $yP1
rect m3 $xS0 $yP1 $xS1 $yN0
rect m3 $xS0 $yN0 [expr {min($xTrackN, $xINN) - 0.165 - $gap}] $yN1
rect m3 $xS0 $yN1 $xS1 [expr {$yTapF + 0.365}]
# the stack on the latch's lower tap sits 20 nm up, clear of the PMOS sources' via pads
foreach y [list [expr {$yTapA + 0.02}] $yTapB $yTapF] { via1 2.5 $y; via2 2.5 $y }
foreach x [list 0.65 [expr {$width - 0.65}]] { via1 $x $yTapE; via2 $x $yTapE }

# ---------------------------------------------------------------- bitlines
# from the top edge down to the lowest via of each line, the mux NMOS's
set yLastVia(BL0) [expr {$yS0 + $rMuxN}]
set yLastVia(BLB0) [expr {$yS0 + $rMuxN}]
set yLastVia(BL1) [expr {$yS1 + $rMuxN}]
set yLastVia(BLB1) [expr {$yS1 + $rMuxN}]
dict for {net x} $bitline {
    rect m4 [expr {$x - 0.15}] [expr {$yLastVia($net) - 0.165}] [expr {$x + 0.15}] $height
    pin $net m4 [expr {$x - 0.15}] [expr {$height - 0.3}] [expr {$x + 0.15}] $height
}

# ---------------------------------------------------------------- output
puts [format "hs_column: %.3f x %.3f um, %.2f um2" $width $height [expr {$width * $height}]]
gds write hs_column.gds
cd $root
quit -noprompt
