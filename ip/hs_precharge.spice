* Bitline precharge and equalise

.subckt hs_precharge BL BLB PRE_N VDD
* pull-ups: sized by the restore of a write, a line at VSS on 250 fF, in the 5 ns of CLK low. At
* ss, -40 C, 1.62 V (the worst; sf is close) 2 um leaves the line 6.2 mV under VDD and its pair
* 2.8 mV apart as the next read's CLK rises; 1.8 um left 12.4 / 5.7 mV there and 1 um 209 / 130 mV
* at sf (slice bench, restore_mv / restore_pair_mv): 0.2 um less wins 2.9 fJ a read for twice the
* residue
XPULLBL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPULLBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* equaliser: minimum width, it only nulls what the pull-ups leave; 1 um cost 4 fJ a read on PRE_N
XEQUAL BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends hs_precharge
