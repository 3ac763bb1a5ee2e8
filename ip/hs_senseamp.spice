* StrongARM sense amplifier

.subckt hs_senseamp INP INN SAE OUTP OUTN VNW VDD VSS
* Offset budget, sigma referred to the input (DR-12), pair by pair: share of a gate shift that reaches
* the trip point (10 mV in series with one gate, tt, no mismatch, bisection of the offset deck on a
* copy of the netlist) times sqrt(2) times the device's sigma(Vt):
*   input pair    0.82 x 1.88 mV  2.2 mV
*   NMOS latch    0.55 x 4.2 mV   3.2 mV
*   PMOS latch    0.02 x 8.1 mV   0.2 mV
*   mux PMOS      0.16 x 15 mV    3.4 mV (hs_colmux); mux NMOS 0.00
* root sum 5.2 mV against the 8 mV limit; the offset bench measures 4.1 mV sigma over 50 samples.
* Kit mismatch is threshold only: sigma(Vt) = A / sqrt(W L) per device, A = 3.356 mV um for
* nfet_01v8 (times the kit's small-geometry factors) and 5.856 mV um for pfet_01v8. Resized devices
* take the earlier figure at the same L scaled by area (2.66 mV at 8/0.3, 6.79 mV at 1.5/0.35).
* With the inputs 35 mV under VDD the input devices leave saturation as XN and XP fall, so the NMOS
* latch pair acts as a second input pair: the slow tail keeps the input pair in saturation longer.

* tail: 2/0.3 limits the current, so the input pair integrates at a small overdrive before the latch
* takes over (a 4/0.15 tail left the NMOS latch share at 0.86); 0.72 ns worst sense delay (ss, 105 C)
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* input pair: 16/0.3, sigma(Vt) about 1.88 mV a device; 4.8 um2 of gate (about 40 fF at 8.4 fF/um2)
* on each SA input, behind the mux PMOS: the slice bench still reads a 122 mV smallest differential
XINP XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 m=1
XINN XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.3 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 m=1

* NMOS latch pair: 4/0.35, about 4.2 mV a device; longer L (0.5) raised its share to 1.0
XLATNN OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XLATNP OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* PMOS latch pair in the forward-biased well: 1.5/0.35, 8.08 mV a device, share 0.02
XLATPN OUTN OUTP VDD VNW sky130_fd_pr__pfet_01v8 L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XLATPP OUTP OUTN VDD VNW sky130_fd_pr__pfet_01v8 L=0.35 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1

* reset to VDD while SAE is low, in the VDD well
XRSTON OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XRSTOP OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XRSTXN XN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTXP XP SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends hs_senseamp
