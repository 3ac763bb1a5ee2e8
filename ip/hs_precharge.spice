* Bitline precharge and equalise

.subckt hs_precharge BL BLB PRE_N VDD
* pull-ups: 2 um restores a 1.62 V write swing on 250 fF within 4 ns at sf, -40 C
XPULLBL BL PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPULLBLB BLB PRE_N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* equaliser: half a pull-up, enough to null the pair's residual difference
XEQUAL BL PRE_N BLB VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
.ends hs_precharge
