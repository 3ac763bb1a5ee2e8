* StrongARM sense amplifier

.subckt hs_senseamp INP INN SAE OUTP OUTN VNW VDD VSS
* Offset budget, sigma referred to the input (DR-12), pair by pair: each side's share is the trip
* shift over a +-5 mV source in series with that side's gates (offset deck, bisection to 0.02 mV,
* tt, no mismatch, schematic column at these sizes with the 2/0.15 tail), and a pair gives
* sqrt(share_a^2 + share_b^2) x one side's sigma(Vt), share x sqrt(2) x sigma(Vt) when equal:
*   input pair       0.807 x sqrt(2) x 4.17 mV   4.76 mV  (four 3/0.15 fingers a side, 8.35 mV each;
*                                                         one finger alone 0.20)
*   NMOS latch pair  0.816 x sqrt(2) x 3.55 mV   4.10 mV  (4/0.35)
*   mux PMOS         0.150 x sqrt(2) x 8.73 mV   1.86 mV  (1.5/0.3, hs_colmux)
*   output latch input PMOS 0.018 x 16.5 mV 0.41; output reset pair 0.010 x 23.3 mV 0.32;
*   lvt PMOS latch pair 0.010 x 18.4 mV 0.25; output latch input NMOS 0.002 x 55.5 mV 0.15;
*   mux NMOS 0.006 x 9.6 mV 0.08; XN/XP reset pair 0.002 0.06; unselected mux PMOS 0.002 0.02 mV;
*   tail, precharge pull-ups and equaliser 0.000
* root sum 6.58 mV. Measured at tt: 7.24 mV over 50 samples on the extracted column (the locked
* draw), and 4.74, 6.11 and 7.63 mV over seeds 1 to 3 on the schematic, 6.32 mV pooled over 150.
* Each sample's own thresholds (ngspice's show ... delvto, read in runs outside the repository)
* times these shares give back its trip point (correlation 0.978 schematic, 0.990 extracted with a
* slope of 1.035): the shares hold, and the extracted column's are about 3 % larger. The input
* pair and the NMOS latch pair hold 91 % of the variance.
* Shares: `signoff sim signoff/habsense.toml offset --corner tt --schematic --samples 0 --out
* /tmp/offset/schem0`, then `python3 scripts/offset_shares.py /tmp/offset/schem0 --work
* /tmp/offset/shares_schem`; sigmas: `signoff sim signoff/habsense.toml offset --corner tt
* --samples 50 --out /tmp/offset/trim50` and the same with --schematic [--seed 2, 3].
* Kit mismatch is threshold only, per device: nfet_01v8 sigma(Vt) = 3.356 mV um / sqrt(W L) x
* (0.064/L + 0.992)(0.245/W + 0.965)(0.056/(W L) + 0.999); pfet_01v8 5.856 mV um / sqrt(W L) and
* pfet_01v8_lvt 10.89 mV um / sqrt(W L), with no size factors (the kit's combined models).
* Energy: every read discharges XN, XP and the tail node and forms the input pair's channel, and
* the reset recharges them from VDD; that is the largest term of the SA's share (energy bench, tt).

* tail: 1/0.25, the strongest tail that leaves fast mode no slower than low power
* (doc/notes/sa-tail-choice.md). The tail sets the SA's own phase (SAE to its first output at
* VDD/2), low power: 0.245 to 0.580 ns over the corners against 0.262 to 0.634 with 1/0.3, the
* slowest sense delay 0.935 ns against 0.992 (ss, 105 C), 2.7 fJ a read less (792.7 against
* 795.4 fJ, tt) and 0.08 mV less offset sigma on the same 50 draws (7.00 against 7.08 mV,
* paired); extracted column. Stronger tails are faster still (2/0.15: 0.130 to 0.290 ns, 0.627 ns
* slowest, 7 fJ more) but each makes fast mode slower than low power at 105 C, most at 1 mV with
* DOUT falling (2/0.15: -1.47 %, 1/0.2: -0.08 %; 1/0.25: +0.06 % at worst, every corner, 1 to
* 70 mV, both edges)
XTAIL TAIL SAE VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* input pair, written as its drawn fingers (a cross-quad: two rows, AABB over BBAA, each pair of
* like fingers on a shared drain, an off dummy at each row end) because
* the kit scales each device's mismatch by its own size: eight 2/0.15 fingers gave 7.4 mV offset
* sigma where one 16/0.15 device gave 5.2 mV; four 4/0.15 fingers gave 6.2 mV (R3-10), schematic.
* 3 um fingers, not 4: drawn and extracted, the 4 um pair read at 820 fJ, over the 800 fJ limit;
* 3 um read at 775 fJ, and 793 fJ with the 4 um latch pair and 1.5 um mux PMOS that keep the
* differential at the SA (col-energy-extracted.md, col-mux-lag-extracted.md).
* L 0.15 halves the gate charge each read draws
XINP1 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1
XINP2 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1
XINP3 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1
XINP4 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1

XINN1 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1
XINN2 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1
XINN3 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1
XINN4 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1

* dummy fingers, one at each end of each drawn row of the pair, so that the end fingers see the
* same neighbours as the inner ones. Off, gate and outer strip on VSS; the inner strip is the
* pair's TAIL strip. Tied wholly to TAIL they added their outer strips and gates to it: 869 fJ
* a read extracted (col-energy-extracted.md)
XDUM1 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1
XDUM2 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1
XDUM3 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1
XDUM4 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad=0.435 as=0.544 pd=3.29 ps=4.362 m=1

* NMOS latch pair: 4/0.35, one finger each. 4 um instead of 3 costs 17 fJ a read and buys back the
* offset that the stronger mux PMOS adds (col-mux-lag-extracted.md)
XLATNN OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XLATNP OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 L=0.35 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* PMOS latch pair in the forward-biased well: lvt 1/0.35, so that it conducts where both outputs
* stall together (about 0.65 V at ss, -40 C, 1.62 V) and the loop regenerates there. The standard
* 1/0.35 pfet (|Vth| 0.9 V at tt) was off at that point: with 0.1 mV at the inputs the outputs
* hung near 0.65 V for 3 ns (R3-1); with the lvt pair the read resolves in 1.0 ns
XLATPN OUTN OUTP VDD VNW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
XLATPP OUTP OUTN VDD VNW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1

* reset to VDD while SAE is low, in the VDD well; minimum width, the reset has the whole CLK-low phase
XRSTON OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTOP OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTXN XN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTXP XP SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends hs_senseamp
