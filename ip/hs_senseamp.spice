* StrongARM sense amplifier

.subckt hs_senseamp INP INN SAE OUTP OUTN VNW VDD VSS
* Offset budget, sigma referred to the input (DR-12), pair by pair: share of a gate shift that reaches
* the trip point (10 mV in series with one gate, tt, no mismatch, bisection of the offset deck on a
* copy of the netlist) times sqrt(2) times the device's sigma(Vt):
*   input pair    0.80 x 3.08 mV  3.5 mV
*   NMOS latch    0.57 x 4.24 mV  3.4 mV
*   PMOS latch    0.02 x 9.9 mV   0.3 mV
*   mux PMOS      0.18 x 10.7 mV  2.7 mV (hs_colmux); mux NMOS 0.00
* root sum 5.6 mV against the 8 mV limit; the offset bench measures 4.4 mV sigma over 50 samples.
* Kit mismatch is threshold only: sigma(Vt) = A / sqrt(W L) per device, A = 3.356 mV um for
* nfet_01v8 times the kit's small-geometry factors in W, L and W L (1.41 at L 0.15), 5.856 mV um
* for pfet_01v8 with none.
* With the inputs 35 mV under VDD the input devices leave saturation as XN and XP fall, so the NMOS
* latch pair acts as a second input pair: the slow tail keeps the input pair in saturation longer.
* Energy: every read discharges XN, XP and the tail node and collapses the input pair's channel, and
* the reset recharges them from VDD; that is the largest term of the SA's share (energy bench, tt).

* tail: 2/0.3 limits the current, so the input pair integrates at a small overdrive before the latch
* takes over (a 4/0.15 tail left the NMOS latch share at 0.86); 0.65 ns worst sense delay (ss, 105 C)
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.3 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1

* input pair: 16/0.15, W/L for gain over the latch pair; L 0.15 halves the gate (2.4 um2, about
* 20 fF) whose channel charge each read draws, at 3.08 mV sigma(Vt); the slice reads 111 mV smallest
XINP XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 m=1
XINN XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9 m=1

* NMOS latch pair: 3/0.35, 4.24 mV a device; 4 um cost 15 fJ a read on XN, XP and the outputs
XLATNN OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1
XLATNP OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 L=0.35 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=1

* PMOS latch pair in the forward-biased well: 1/0.35, 9.9 mV a device, share 0.02
* it turns on once the falling output is |Vtp| under VDD (0.90 V, 0.81 V forward-biased, tt),
* about where the output latch trips: the bias saves 0.6 % of the sense delay, and 2/0.15 or lvt
* pairs no more than 1 % (docs/notes/sa-fbb-benefit.md)
XLATPN OUTN OUTP VDD VNW sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XLATPP OUTP OUTN VDD VNW sky130_fd_pr__pfet_01v8 L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* reset to VDD while SAE is low, in the VDD well; minimum width, the reset has the whole CLK-low phase
XRSTON OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTOP OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTXN XN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTXP XP SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends hs_senseamp
