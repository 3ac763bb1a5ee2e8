# The column failed DRC once the SA's devices were resized

Symptom: with the NMOS latch pair at 4/0.25 and the input fingers at 2.5/0.25
(sa-offset-spend.md) `make layout` ran, LVS and extraction passed, but DRC of hs_column failed:
difftap.3 twice (0.25 um between the diffusions of the OUTN and XN reset PMOS, at y = 17.14 um),
m2.2 eleven times (the left pad track of the input pair 0.10 um from the XN spine's vias and the
right one from the XP spine's, y = 21.7 to 26.5 um; the PMOS latch sources' via pads 0.139 um from
the via stack on the latch's lower VSS tap), and the same in each of the eight columns of
hs_columns8 (`signoff run` of both configurations, clean clone of 91601bb).

Cause: the layout script derives positions from the sizes. The latch's shorter gate brings OUTN
and OUTP 0.1 um inwards, and the outer reset devices and the PMOS latch pair are placed from them;
the input pair's finger pitch grows with its length (0.475 to 0.54 um), which takes the XN and XP
spines outwards onto the pad tracks, which stood at a fixed 1.12 um.

Fix (layout/hs_column.tcl): the outer reset devices keep their drains 0.58 um from XN's and XP's
(their vias still overlap the output wires); the spines are held at 1.05 um from the middle at
most and the pad tracks at 0.35 um outside them; the via stack on the latch's lower tap sits
20 nm up. At the earlier sizes the reset devices, spines and tracks stand where they stood
(each rule is a min or max that those sizes do not reach); the via stack moves at any size. After it DRC (KLayout and Magic), LVS and extraction pass on hs_column and
hs_columns8 (`signoff run signoff/hs_column.toml --only drc,lvs,pex`, and the same for
hs_columns8); the column is 206.65 um2, 5.00 x 41.33 um (213.15 before: the shorter latch and
input devices take 1.3 um of height).
