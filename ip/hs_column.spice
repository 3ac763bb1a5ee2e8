* Sense column core

.subckt hs_column BL0 BLB0 BL1 BLB1 PRE_N S0 S0_N S1 S1_N SAE OUTP OUTN VNW VDD VSS
* precharge both pairs
XPRE0 BL0 BLB0 PRE_N VDD hs_precharge
XPRE1 BL1 BLB1 PRE_N VDD hs_precharge

* select a pair
XMUX BL0 BLB0 BL1 BLB1 S0 S0_N S1 S1_N INP INN VDD VSS hs_colmux

* sense
XSA INP INN SAE OUTP OUTN VNW VDD VSS hs_senseamp

* well decap: this column's share of the 1.2 pF that holds VNW when eight SAs fire (DR-13);
* 7/3 in inversion gives about 170 fF with the SA's well at tt, above the 150 fF share
XDECAP VSS VNW VSS VSS sky130_fd_pr__nfet_01v8 L=3 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=1
.ends hs_column
