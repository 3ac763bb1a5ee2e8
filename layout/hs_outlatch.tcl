# Output latch layout: two input inverters and a NOR set-reset latch (ip/hs_outlatch.spice)

# device sizes: kind, W, L (um), fingers; one diffusion per entry, its fingers in series or sharing
# the middle strip
array set size {
    norp  {sky130_fd_pr__pfet_01v8 1.5  0.15 4}
    invp  {sky130_fd_pr__pfet_01v8 0.84 0.15 2}
    norn  {sky130_fd_pr__nfet_01v8 0.65 0.15 2}
    fbn   {sky130_fd_pr__nfet_01v8 0.42 0.15 2}
    invn  {sky130_fd_pr__nfet_01v8 0.42 0.15 2}
}

set root [pwd]
source [file join $root layout common.tcl]
file mkdir build/layout
cd build/layout
drc off
load hs_outlatch -silent
box 0 0 0 0

# finger pitch; the generator stretches gates under 0.185 um
proc pitch {name} {
    set half [expr {max([L $name], 0.185) / 2.0}]
    set half [expr {ceil($half / 0.005 - 1e-6) * 0.005}]
    expr {2.0 * $half + 0.29}
}

# a gate contact on a track: poly, licon, li, mcon, metal1
proc gcon {x y} {
    at poly $x $y 0.27 0.33
    at pc $x $y 0.17 0.17
    at li $x $y 0.17 0.34
    at mcon $x $y 0.17 0.17
    at m1 $x $y 0.29 0.23
}

# a gate line on poly (x centre)
proc vpoly {x y1 y2} { rect poly [expr {$x - 0.075}] [expr {min($y1, $y2)}] [expr {$x + 0.075}] [expr {max($y1, $y2)}] }

# vertical wire on metal2 (x centre)
proc vwire {x y1 y2 {w 0.14}} { rect m2 [expr {$x - $w / 2.0}] [expr {min($y1, $y2)}] [expr {$x + $w / 2.0}] [expr {max($y1, $y2)}] }

# horizontal track on metal1 (y centre)
proc track {y x1 x2 {h 0.23}} { rect m1 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}] }

# generated device cells, one per size. Gate contacts get no metal (viagate 0), so that metal1
# passes over them; the source and drain strips keep theirs.
proc devcell {name} {
    set key [lrange $::size($name) 0 3]
    if {![info exists ::cells($key)]} {
        set ::cells($key) [magic::gencell_makecell sky130::[kind $name] \
            w [W $name] l [L $name] nf [fingers $name] guard 0 viagate 0]
        load hs_outlatch
    }
    return $::cells($key)
}

# place a device with its middle strip at (x, y). Under 0.26 um of gate the generator puts the poly
# contacts of alternate fingers on alternate sides, so the cell is symmetric about its middle.
proc device {name x y} {
    set cell [devcell $name]
    box 0 0 0 0
    getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]
}

# the VSS tap strip, psd, with its metal1 across the whole width
proc tap {y} {
    rect psd 0.32 [expr {$y - 0.205}] [expr {$::width - 0.32}] [expr {$y + 0.205}]
    rect li 0.38 [expr {$y - 0.085}] [expr {$::width - 0.38}] [expr {$y + 0.085}]
    rect m1 0 [expr {$y - 0.165}] $::width [expr {$y + 0.165}]
    rect psc 0.44 [expr {$y - 0.085}] [expr {$::width - 0.44}] [expr {$y + 0.085}]
    rect mcon 0.47 [expr {$y - 0.085}] [expr {$::width - 0.47}] [expr {$y + 0.085}]
}

# ---------------------------------------------------------------- floorplan
# PMOS row over NMOS row, the VDD rail on top and a VSS tap strip at the bottom; between the
# rows a channel of four metal1 tracks (QB, S, R, Q from the top). Gates run down or up to their
# track on poly and are contacted there; drains drop to their track on metal2.
#
# PMOS, one diffusion each:
#   norp  QB [Q] QBM [S] VDD [R] QM [QB] Q    both NOR stacks around one VDD strip
#   invp  S [SN] VDD [RN] R                   both input inverters around one VDD strip
# NMOS, one diffusion per width:
#   fbn   Q [QB] VSS [Q] QB                   the 0.42 um feedback pair
#   norn  QB [S] VSS [R] Q                    the 0.65 um input pair of the NORs, gates under norp's
#   invn  S [SN] VSS [RN] R                   under invp, so SN and RN run straight down on poly
set p [pitch norp]
set pitchInv [pitch invp]
if {$p != [pitch norn] || $p != [pitch fbn] || $pitchInv != [pitch invn]} {
    error "the rows need one finger pitch"
}
# end strips of two diffusions: 0.145 um of diffusion beyond each, 0.27 um between
set gapStrips [expr {2 * 0.145 + 0.27}]

# x: everything from the middle strip of norp (VDD over VSS of norn); fbn left of norn, the
# inverters right of norp
set margin 0.3
set xNor [expr {$margin + 0.145 + 2 * $p + $gapStrips + $p}]
set xFb [expr {$xNor - $p - $gapStrips - $p}]
set xInv [expr {$xNor + 2 * $p + $gapStrips + $pitchInv}]
set width [expr {$xInv + $pitchInv + 0.145 + $margin}]

# strips and gates by net
set xQBp   [expr {$xNor - 2 * $p}]
set gQp    [expr {$xNor - 1.5 * $p}]
set gS     [expr {$xNor - 0.5 * $p}]
set gR     [expr {$xNor + 0.5 * $p}]
set gQBp   [expr {$xNor + 1.5 * $p}]
set xQp    [expr {$xNor + 2 * $p}]
set xQfb   [expr {$xFb - $p}]
set gQBfb  [expr {$xFb - 0.5 * $p}]
set gQfb   [expr {$xFb + 0.5 * $p}]
set xQBfb  [expr {$xFb + $p}]
set xQBn   [expr {$xNor - $p}]
set xQn    [expr {$xNor + $p}]
set xS     [expr {$xInv - $pitchInv}]
set gSN    [expr {$xInv - 0.5 * $pitchInv}]
set gRN    [expr {$xInv + 0.5 * $pitchInv}]
set xR     [expr {$xInv + $pitchInv}]

# y: VSS tap, NMOS row (centres aligned), channel, PMOS row (centres aligned), VDD rail.
# 0.525 um from a tap's centre to a generated gate contact's; 0.54 um from a row's gate contacts to
# the nearest track, for the poly spacing between the two contacts of neighbouring gates; tracks
# 0.4 um apart for the via pads.
set yTapS [expr {0.205 + 0.125}]
set yN [expr {$yTapS + 0.525 + [padreach norn]}]
set yBandN [expr {$yN + [padreach norn]}]
set yTrackQ  [expr {$yBandN + 0.54}]
set yTrackR  [expr {$yTrackQ + 0.4}]
set yTrackS  [expr {$yTrackR + 0.4}]
set yTrackQB [expr {$yTrackS + 0.4}]
set yBandP [expr {$yTrackQB + 0.54}]
set yP [expr {$yBandP + [padreach norp]}]
# the VDD rail runs over norp's far-side gate contacts, clear of its strips' metal1; the n-well
# ends where the generator's does
set yRailD [expr {$yP + [W norp] / 2.0 + 0.14 + 0.165}]
set height [expr {$yP + [padreach norp] + 0.18}]

# ---------------------------------------------------------------- devices
device norp $xNor $yP
device invp $xInv $yP
device fbn  $xFb  $yN
device norn $xNor $yN
device invn $xInv $yN

# gate ends on the channel side: 0.13 um of poly past the diffusion
proc pend {name y} { expr {$y + ([pmos $name] ? -1 : 1) * ([W $name] / 2.0 + 0.13)} }

# ---------------------------------------------------------------- supplies
tap $yTapS
pin VSS m1 0 [expr {$yTapS - 0.165}] $width [expr {$yTapS + 0.165}]
rect nwell 0 [expr {$yP - [padreach norp] - 0.18}] $width $height
rect m1 0 [expr {$yRailD - 0.165}] $width [expr {$yRailD + 0.165}]
pin VDD m1 0 [expr {$yRailD - 0.165}] $width [expr {$yRailD + 0.165}]

# the n-tap fills the PMOS row left of norp, which the wider NMOS row leaves free (0.27 um to
# norp's diffusion), and reaches the rail on metal1
set xTap0 0.32
set xTap1 [expr {$xQBp - 0.145 - 0.27}]
set yTap0 [expr {$yP - [W norp] / 2.0}]
set yTap1 [expr {$yP + [W norp] / 2.0}]
rect nsd $xTap0 $yTap0 $xTap1 $yTap1
rect nsc [expr {$xTap0 + 0.12}] [expr {$yTap0 + 0.12}] [expr {$xTap1 - 0.12}] [expr {$yTap1 - 0.12}]
rect li [expr {$xTap0 + 0.12}] [expr {$yTap0 + 0.06}] [expr {$xTap1 - 0.12}] [expr {$yTap1 - 0.06}]
rect mcon [expr {$xTap0 + 0.12}] [expr {$yTap0 + 0.15}] [expr {$xTap1 - 0.12}] [expr {$yTap1 - 0.15}]
rect m1 [expr {$xTap0 + 0.09}] [expr {$yTap0 + 0.12}] [expr {$xTap1 - 0.09}] $yRailD

# the middle strips run straight out to their rail on metal1, over the far-side gate contacts,
# which carry local interconnect only
foreach x [list $xNor $xInv] { rect m1 [expr {$x - 0.115}] $yP [expr {$x + 0.115}] $yRailD }
foreach x [list $xFb $xNor $xInv] { rect m1 [expr {$x - 0.115}] $yTapS [expr {$x + 0.115}] $yN }

# ---------------------------------------------------------------- gates
# S and R: norp's middle fingers straight down to norn's, contacted on their tracks
vpoly $gS [pend norp $yP] [pend norn $yN]
gcon $gS $yTrackS
vpoly $gR [pend norp $yP] [pend norn $yN]
gcon $gR $yTrackR

# SN and RN: invp's fingers straight down to invn's; each contacted on the QB track's line, right
# of its end, with its metal1 stretched outwards for the port
vpoly $gSN [pend invp $yP] [pend invn $yN]
vpoly $gRN [pend invp $yP] [pend invn $yN]
gcon $gSN $yTrackQB
gcon $gRN $yTrackQB
track $yTrackQB [expr {$gSN - 0.56}] [expr {$gSN + 0.145}]
track $yTrackQB [expr {$gRN - 0.145}] [expr {$gRN + 0.46}]
pin SN m1 [expr {$gSN - 0.56}] [expr {$yTrackQB - 0.115}] [expr {$gSN + 0.145}] [expr {$yTrackQB + 0.115}]
pin RN m1 [expr {$gRN - 0.145}] [expr {$yTrackQB - 0.115}] [expr {$gRN + 0.46}] [expr {$yTrackQB + 0.115}]

# the cross-coupled gates: norp's outer fingers down, fbn's up, to the track of their net
vpoly $gQp [pend norp $yP] $yTrackQ
vpoly $gQBp [pend norp $yP] $yTrackQB
vpoly $gQfb [pend fbn $yN] $yTrackQ
vpoly $gQBfb [pend fbn $yN] $yTrackQB
gcon $gQp $yTrackQ
gcon $gQfb $yTrackQ
gcon $gQBp $yTrackQB
gcon $gQBfb $yTrackQB

# ---------------------------------------------------------------- drains
# S and R: one metal2 line from invp's strip to invn's, a via onto their track on the way
foreach x [list $xS $xR] y [list $yTrackS $yTrackR] {
    via1 $x $yP
    via1 $x $yN
    vwire $x $yN $yP
    via1x $x $y
}

# QB: norp's left strip sits 80 nm right of fbn's right one, so one wide metal2 line takes both
via1 $xQBp $yP
via1 $xQBfb $yN
rect m2 [expr {$xQBfb - 0.07}] $yN [expr {$xQBp + 0.07}] $yP
set xQBtie [expr {($xQBp + $xQBfb) / 2.0}]
via1x $xQBtie $yTrackQB
via1 $xQBn $yN
vwire $xQBn $yN $yTrackQB
via1x $xQBn $yTrackQB

# Q: norp's right strip down, norn's and fbn's outer strips up
via1 $xQp $yP
vwire $xQp $yP $yTrackQ
via1x $xQp $yTrackQ
foreach x [list $xQn $xQfb] {
    via1 $x $yN
    vwire $x $yN $yTrackQ
    via1x $x $yTrackQ
}

# ---------------------------------------------------------------- tracks
track $yTrackQB [expr {$gQBfb - 0.145}] [expr {$gQBp + 0.145}]
track $yTrackS [expr {$gS - 0.145}] [expr {$xS + 0.16}]
track $yTrackR [expr {$gR - 0.145}] [expr {$xR + 0.16}]
track $yTrackQ [expr {$xQfb - 0.16}] [expr {$xQp + 0.16}]
pin QB m1 [expr {$gQBfb - 0.145}] [expr {$yTrackQB - 0.115}] [expr {$gQBp + 0.145}] [expr {$yTrackQB + 0.115}]
pin Q m1 [expr {$xQfb - 0.16}] [expr {$yTrackQ - 0.115}] [expr {$xQp + 0.16}] [expr {$yTrackQ + 0.115}]

# ---------------------------------------------------------------- output
puts [format "hs_outlatch: %.3f x %.3f um, %.2f um2" $width $height [expr {$width * $height}]]
gds write hs_outlatch.gds
cd $root
quit -noprompt
