* Two-to-one bitline mux

.subckt hs_colmux BL0 BLB0 BL1 BLB1 S0 S0_N S1 S1_N INP INN VDD VSS
* The PMOS passes the near-VDD bitline and pulls the SA input back after the tail's kickback: 1/0.3,
* share 0.18 of its gate shift in the SA offset at 10.7 mV sigma(Vt) (15 mV at 1/0.15); 2/0.15 had
* raised the NMOS latch pair's share (0.55 to 0.76). The longer PMOS lags the bitline, so the slice's
* smallest differential fell from 122 to 111 mV (tt). The NMOS only keeps the gate defined (writes go straight
* onto the bitlines): 0.42/1, so it carries almost nothing while the kickback pulls INP and INN down
* (share 0.00 of its gate shift at L 1, as at L 0.15 once the output latch holds a bit).

* pair 0
XP0T BL0 S0_N INP VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XN0T BL0 S0 INP VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XP0C BLB0 S0_N INN VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XN0C BLB0 S0 INN VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* pair 1
XP1T BL1 S1_N INP VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XN1T BL1 S1 INP VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XP1C BLB1 S1_N INN VDD sky130_fd_pr__pfet_01v8 L=0.3 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XN1C BLB1 S1 INN VSS sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends hs_colmux
