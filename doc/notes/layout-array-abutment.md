# Eight columns did not abut

Symptom: eight hs_column cells placed at the 5.00 um pitch failed KLayout's DRC 42 times (via.2 7,
m2.2 21, m3.3cd 14), and Magic's rules agreed. hs_outlatch, 5.37 um wide with its n-well up to its
top edge, could not sit under its column at all: with it the array also failed nwell.2a,
difftap.3 and hvi.5, and LVS found the latches' supplies and inputs unjoined.

Cause: each column was DRC clean alone, but its edge shapes were not drawn for a neighbour. The top
tap's via1 sat at x = 0.14 and 4.86 um, so its metal2 came to 0.01 um of the cell edge and met the
next column's. The VSS sheet on metal3 stopped 0.15 um short of each side, which leaves 0.30 um
between two sheets, under the 0.4 um that metal3 wider than 3 um needs. The latch was drawn before
it had a place in the column's floorplan: its VDD well would face the column's VNW well across less
than the 1.27 um that wells of different nets need.

Fix:
- The top tap's vias sit at 0.20 and 4.80 um, so every metal2 pad keeps 0.07 um from the side.
- The VSS sheet runs to both sides and joins the next column's; the input crossovers' pads keep
  0.55 um from the sides.
- The column's VDD straps on metal2 start at its bottom edge, where the latch's meet them.
- hs_outlatch is 5.00 x 5.575 um: NMOS row on top, PMOS row below, its n-well 3.08 um under its top
  edge. SN and RN on metal2 under OUTN and OUTP, the VDD straps on metal2 and a VSS strip on metal3
  meet the column by abutment; Q leaves at its bottom edge.
- layout/hs_columns8.tcl places the eight columns and latches. signoff/hs_columns8.toml passes DRC
  and LVS with them (SIGNOFF PASS), and the fault columns8_vss_sheet_short_of_sides puts the sheet
  back 0.15 um short of the sides: each column alone passes, and the array fails DRC.

A trap met on the way: Magic grows a p-well 0.13 um round every p-tap and NMOS diffusion when it
reads a GDS back, so the outline it reports for a cell with a tap near its edge is larger than the
cell. A first latch with its tap 0.125 um under its top edge was placed 5 nm low by that outline,
and the array failed DRC and LVS. The array script now places each latch by its SN pin, which ends
on the drawn edge.
