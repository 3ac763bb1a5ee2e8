* Bitline precharge and equalise

.subckt hs_precharge BL BLB PRE_N VDD
* pull-ups: 2 um restores a 1.62 V write swing on 250 fF within 4 ns at sf, -40 C
XPULLBL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPULLBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* equaliser: minimum width, it only nulls what the pull-ups leave; 1 um cost 4 fJ a read on PRE_N
XEQUAL BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends hs_precharge
