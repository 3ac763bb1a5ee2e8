* Sense-enable delay line

.subckt hs_sedelay IN EMA OUT VDD VSS

* Invert the margin pin
XEMAP EMA_N EMA VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XEMAN EMA_N EMA VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* Starve the fall of stage 1
* The pull-down copies the cell's read stack (access 0.42/0.15 on the input, pull-down
* 0.65/0.15 with its gate at VDD), so the fall tracks the cell current over process,
* supply and temperature and the bitline differential at SAE stays nearly constant.
XP1 N1 IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XN1 N1 IN S1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=1
XS1 S1 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.0943 as=0.1885 pd=0.94 ps=1.88 m=1
* 5 fF gate load, in inversion over the timed half of the swing; sets td with the stack.
* W=0.63 (was 1) trims the weak cell's differential at fs, the worst corner, to about 10 % over
* the 70 mV row (slice 77.1 mV, sedelay 81.2 mV; were 85.3 and 88.7) with the control's buf_4
* drivers: each read's bitlines swing less before SAE (doc/notes/col-energy-margin.md)
XC1 VSS N1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 m=1
* 10 fF more through a transmission gate when EMA = 1, 46 to 57 % on td over the five corners
* (40 to 49 % with the former 8 fF)
XT1N N1 EMA E1 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XT1P N1 EMA_N E1 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XCE1 VSS E1 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1

* Restore the edge in stage 2
XP2 N2 N1 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XN2 N2 N1 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* Starve the fall of stage 3, as stage 1
XP3 N3 N2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XN3 N3 N2 S3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=1
XS3 S3 VDD VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.0943 as=0.1885 pd=0.94 ps=1.88 m=1
XC3 VSS N3 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=0.63 nf=1 ad=0.1827 as=0.1827 pd=1.84 ps=1.84 m=1
XT3N N3 EMA E3 VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XT3P N3 EMA_N E3 VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XCE3 VSS E3 VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1.2 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98 m=1

* Restore the edge in stage 4
XP4 N4 N3 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XN4 N4 N3 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* Gate the delayed edge with IN
* OUT falls two gates after IN falls, so the line resets long before the next CLK rise
* even though its own falling edges are starved.
XPA NB IN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XPB NB N4 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XNA NB N4 SN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.1218 pd=2.26 ps=0.71 m=1
XNB SN IN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.1218 as=0.2436 pd=0.71 ps=2.26 m=1

* Drive one and2_2 input and 3 fF of wire
XPO OUT NB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.68 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 m=1
XNO OUT NB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

.ends hs_sedelay
