* The other 240 rows of a column

.subckt hs_rows240 BL BLB NL NR VSS
* one access device of 240 cell widths per bitline, gate at VSS, source on the storage level
* m=240 on the kit device gives one mismatch draw for all 240, which is enough for leakage
XOFFL BL VSS NL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFFR BLB VSS NR VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
.ends hs_rows240
