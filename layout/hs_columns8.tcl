# Eight sense columns with their output latches

set pitch 5.0
set columns 8

set root [pwd]
source [file join $root layout common.tcl]
cd build/layout
drc off
units microns

# read the drawn column and latch as they are
gds readonly true
gds read hs_column.gds
gds read hs_outlatch.gds

# port rectangle of a drawn cell (a fresh box after each load: the old one belongs to the
# last cell's window)
proc portbox {cell name} {
    load $cell
    box 0 0 0 0
    findlabel $name
    return [box values]
}

# The latch's top edge is the top of its SN pin. Its outline as read back is not: Magic grows a
# p-well round every p-tap and NMOS diffusion on reading, which can reach past the drawn edge.
set latchTop [lindex [portbox hs_outlatch SN] 3]
foreach net {BL0 BLB0 BL1 BLB1 PRE_N S0 S0_N S1 S1_N SAE VNW VDD VSS} {
    set colPort($net) [portbox hs_column $net]
}
set latchPort(Q) [portbox hs_outlatch Q]

# place each column at the pitch, its latch abutted under it
load hs_columns8 -silent
box 0 0 0 0
for {set k 0} {$k < $columns} {incr k} {
    set x [expr {$k * $pitch}]
    box 0 0 0 0
    getcell hs_column child 0 0 parent ${x}um 0um
    box 0 0 0 0
    getcell hs_outlatch child 0 ${latchTop}um parent ${x}um 0um
}

# a port label on a rectangle shifted by dx, dy
proc portat {name layer rect dx dy} {
    lassign $rect x1 y1 x2 y2
    pin $name $layer [expr {$x1 + $dx}] [expr {$y1 + $dy}] [expr {$x2 + $dx}] [expr {$y2 + $dy}]
}

# bitlines: pair 2k on the column's mux input 0, pair 2k + 1 on input 1
for {set k 0} {$k < $columns} {incr k} {
    set dx [expr {$k * $pitch}]
    portat BL[expr {2 * $k}] m4 $colPort(BL0) $dx 0
    portat BLB[expr {2 * $k}] m4 $colPort(BLB0) $dx 0
    portat BL[expr {2 * $k + 1}] m4 $colPort(BL1) $dx 0
    portat BLB[expr {2 * $k + 1}] m4 $colPort(BLB1) $dx 0
    portat DOUT$k m2 $latchPort(Q) $dx -$latchTop
}

# shared lines cross every column on metal1 and join by abutment: label them on column 0
foreach net {PRE_N S0 S0_N S1 S1_N SAE VNW VDD VSS} {
    portat $net m1 $colPort($net) 0 0
}

select top cell
puts "hs_columns8: [box values]"
gds write hs_columns8.gds
cd $root
quit -noprompt
