* StrongARM sense amplifier

.subckt hs_senseamp INP INN SAE OUTP OUTN VNW VDD VSS
* Offset budget, sigma referred to the input (DR-12): input pair 4 mV, NMOS latch pair 3,
* PMOS latch pair 2.5, mux and kickback 2, root sum 5.9 mV against the 8 mV limit.
* Kit mismatch is threshold only: sigma(Vt) = A / sqrt(W L) per device, A = 3.356 mV um for
* nfet_01v8 (times the kit's small-geometry factors) and 5.856 mV um for pfet_01v8.

* tail: sets the integration current, so the speed at the slow corner
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 m=1

* input pair: 8/0.3, sigma(Vt) 2.66 mV a device, 3.76 mV the pair, referred 1:1
XINP XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 m=1
XINN XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=8 nf=4 ad=1.16 as=1.74 pd=9.16 ps=13.74 m=1

* NMOS latch pair: 1.5/0.35, 6.79 mV a device, 9.6 mV the pair, referred x0.25: 2.4 mV
XLATNN OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XLATNP OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1

* PMOS latch pair in the forward-biased well: 1.5/0.35, 8.08 mV a device, 11.4 mV the pair,
* referred x0.2: 2.3 mV
XLATPN OUTN OUTP VDD VNW sky130_fd_pr__pfet_01v8 L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XLATPP OUTP OUTN VDD VNW sky130_fd_pr__pfet_01v8 L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1

* reset to VDD while SAE is low, in the VDD well
XRSTON OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XRSTOP OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XRSTXN XN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTXP XP SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends hs_senseamp
