* Sense column core

.subckt hs_column BL0 BLB0 BL1 BLB1 PRE_N S0 S0_N S1 S1_N SAE OUTP OUTN VNW VDD VSS
* precharge both pairs
XPRE0 BL0 BLB0 PRE_N VDD hs_precharge
XPRE1 BL1 BLB1 PRE_N VDD hs_precharge

* select a pair
XMUX BL0 BLB0 BL1 BLB1 S0 S0_N S1 S1_N INP INN VDD VSS hs_colmux

* sense
XSA INP INN SAE OUTP OUTN VNW VDD VSS hs_senseamp

* well decap: this column's share of the 1.2 pF that holds VNW when eight SAs fire (DR-13).
* A PMOS in the SA's own well with its gate on VDD sits in accumulation whenever VDD > VNW, so
* VNW follows VDD through supply steps. 4 x 5 um gives 131 to 148 fF over the fast band cold
* and at tt, but only 85 to 107 fF hot, near the gate's flat band (well-decap-accumulation.md);
* with the generator as built that holds the peak forward bias to 0.374 V (ff, 105 C)
XDECAP VNW VDD VNW VNW sky130_fd_pr__pfet_01v8 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
.ends hs_column
