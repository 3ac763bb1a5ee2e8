* N-well forward-bias generator

.subckt hs_wellbias EN VNW VDD VSS
* Forward bias VDD - VNW = k |Vgs(XMM)| - |Vgs(XMF)|, k = 1 + R2/R1 = 7/6 from one resistor kind.
* Both PMOS are lvt, so their threshold and temperature slopes largely cancel, and their currents
* scale together with the supply. Settling to 10 mV is set by three things: how soon the mirror
* gate G follows X, how far the follower may pull VNW ahead of it, and the follower's gm on the
* wells' load, about 1.9 pF (8 x 170 fF column decap, XCW and the wells).

* reference: PMOS multiplier, |Vgs| times (R1 + R2)/R1 from VDD; R1 six units, R2 one unit.
* Units of l=100 (about 90 kohm each): half the former 200 um, so G's RC (gates of XMM and XMP
* behind R1 || R2) is half as long and the mirror turns on while X is still falling.
* L=0.75 (was 1, W scaled with it): G's gate load is 7 um2 instead of 12.5, so G lags X for about
* half as long after EN rises. With high resistors the old G let X fall past its level and the
* well followed (fbb_peak_v 0.434 V at ff, 1.98 V, 105 C, res high). The shorter lvt channel
* lowers |Vgs|; XMF's width gives it back (well-switch-overshoot-res.md)
XMM X G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.75 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XR1A VDD R1A VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR1B R1A R1B VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR1C R1B R1C VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR1D R1C R1D VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR1E R1D R1E VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR1F R1E G VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR2 G X VSS sky130_fd_pr__res_high_po w=0.35 l=100

* stack bias: about 5.1 uA at tt, 27 C through 185 kohm, of which the stack takes 1.4 uA and XMM
* 3.7 uA; off with EN; L=1 keeps low-power leakage at pA
XRB X B VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMEN B EN VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* follower bias: 5.25x the multiplier by width (its Vds is only Vfb against XMM's k |Vgs|); 18.8 uA
* in all at tt, 27 C (budget 20); L=0.75 as XMM, for a flat mirror
XMP VNW G VDD VDD sky130_fd_pr__pfet_01v8_lvt L=0.75 W=7.875 nf=1 ad=2.284 as=2.284 pd=16.33 ps=16.33 m=1

* follower: sinks the pull-up and the wells' forward current. W=19 puts it near weak inversion,
* for the most gm per uA on the last 10 mV (tail time constant C_VNW/gm, 29 ns at sf, -40 C with
* the former W=7); its lower |Vgs| is why k is 7/6. W=19 (was 16) takes back the 12 mV that the
* shorter XMM lost. Sets Vfb to 0.32 V at tt, 27 C
XMF FD X VNW VNW sky130_fd_pr__pfet_01v8_lvt L=0.5 W=19 nf=1 ad=5.51 as=5.51 pd=38.58 ps=38.58 m=1
* enable and sink limit: X falls past its final level for a few ns before the mirror catches up,
* and an unlimited follower (80 to 135 uA) dragged VNW 60 to 100 mV past its level (fbb_peak_v
* 0.44 V at ff, -40 C). Saturated at two to four times the quiescent current (about 50 uA at tt,
* 25 uA at ss, 105 C), it slews the well at 18 to 32 mV/ns instead. With a W=21 follower, L=1.0
* gave 0.404 V at ff, -40 C and L=1.4 gave 81 ns at fs, 105 C; L=1.1 with W=16 sits between
XMFEN FD EN VSS VSS sky130_fd_pr__nfet_01v8 L=1.1 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* G-to-X clamp: X falls through XRB while G, behind the string, still holds the mirror off. Once
* G - X passes about 0.3 V (0.1 V when settled: one unit of seven) this lvt PMOS, diode-connected
* on X, carries charge from G to X, so G catches up and X stops short of a deep undershoot. Its
* threshold falls when hot, where the well's peak was worst. With both changes the peak at ff,
* res high is 0.361 V (worst of -40, 27 and 105 C). Settled it leaks past R2 only below its
* threshold (0.1 V across it). Parked with X and G at VDD in low power, so it draws nothing there
XMCL X X G VDD sky130_fd_pr__pfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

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
