* Two-to-one bitline mux

.subckt hs_colmux BL0 BLB0 BL1 BLB1 S0 S0_N S1 S1_N INP INN VDD VSS
* The PMOS passes the near-VDD bitline to the SA input and pulls the input back after the tail's
* kickback. Its RC with the input pair's gates and the drawn input wiring lags the bitline: with
* 1/0.3 the extracted column saw 30 mV less at the SA than on the bitlines at fs and 55 mV less at
* sf, 105 C. 1.5/0.3 halves that loss at sf, 105 C; 2/0.3 raised the offset sigma to 8.6 mV, since a
* stronger pull-back raises the NMOS latch pair's share (col-mux-lag-extracted.md). The NMOS only
* keeps the gate defined (writes go straight onto the bitlines): 0.42/1, so it carries almost
* nothing while the kickback pulls INP and INN down (share 0.00 of its gate shift).

* pair 0
XP0T BL0 S0_N INP VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XN0T BL0 S0 INP VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XP0C BLB0 S0_N INN VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XN0C BLB0 S0 INN VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* pair 1
XP1T BL1 S1_N INP VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XN1T BL1 S1 INP VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XP1C BLB1 S1_N INN VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XN1C BLB1 S1 INN VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends hs_colmux
