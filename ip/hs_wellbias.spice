* N-well forward-bias generator

.subckt hs_wellbias EN VNW VDD VSS
* Forward bias VDD - VNW = k |Vgs(XMM)| - |Vgs(XMF)|, k = 1 + R2/R1 = 1.25 from one resistor kind.
* Both PMOS are lvt in moderate inversion, so their threshold and temperature slopes cancel to
* within about 0.1 mV/K, and their currents scale together with the supply.

* reference: PMOS multiplier, |Vgs| times (R1 + R2)/R1 from VDD; R1 four units, R2 one unit
XMM X G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XR1A VDD R1A VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR1B R1A R1B VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR1C R1B R1C VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR1D R1C G VSS sky130_fd_pr__res_high_po w=0.35 l=200
XR2 G X VSS sky130_fd_pr__res_high_po w=0.35 l=200

* slow X to the pace of G: without it the follower's gate fell before the pull-up came on and
* the switch to fast mode overshot to 0.41 V at ff
XCX VDD X VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* stack bias: about 3.6 uA at tt through 230 kohm, off with EN; L=1 keeps low-power leakage at pA
XRB X B VSS sky130_fd_pr__res_high_po w=0.35 l=250
XMEN B EN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* follower bias: 4x the multiplier, 8.6 uA at tt; Vds is only Vfb, so L=1 for a flat mirror
XMP VNW G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=1 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1

* follower: sinks the pull-up and the wells' forward current; W=7 sets Vfb to 0.32 V at tt
XMF FD X VNW VNW sky130_fd_pr__pfet_01v8_lvt L=0.5 W=7 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58 m=1
XMFEN FD EN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* park the reference at VDD in low power, so the stack stops drawing at once
XMXOFF X EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XMGOFF G EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* park the follower's drain at VDD too: floating, it charged through the lvt follower's leakage
* for hundreds of ns and drew 7 nA from the supply at 105 C
XMFOFF FD EN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* tie VNW to VDD in low power; lvt so that it already conducts early in the supply ramp
XMT VNW EN VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32 m=1

* couple VNW to VDD: 50 um2 in accumulation whenever VDD > VNW, 0.4 pF that drags the well
* up with the supply before the tie's threshold, and holds Vfb against supply steps
XCW VNW VDD VNW VNW sky130_fd_pr__pfet_01v8 L=5 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=1
.ends hs_wellbias
