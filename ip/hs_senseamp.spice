* StrongARM sense amplifier

.subckt hs_senseamp INP INN SAE OUTP OUTN VNW VDD VSS
* Offset budget, sigma referred to the input (DR-12), pair by pair: each side's share is the trip
* shift over a +-5 mV source in series with that side's gates (offset deck, bisection to 0.02 mV,
* tt, no mismatch, schematic column at these sizes), and a pair gives
* sqrt(share_a^2 + share_b^2) x one side's sigma(Vt), share x sqrt(2) x sigma(Vt) when equal:
*   NMOS latch pair  0.645 x sqrt(2) x 4.53 mV   4.13 mV  (4/0.25)
*   input pair       0.830 x sqrt(2) x 3.07 mV   3.60 mV  (four 2.5/0.25 fingers a side, 6.13 mV
*                                                         each; one finger alone 0.207)
*   mux PMOS         0.129 x sqrt(2) x 8.73 mV   1.59 mV  (1.5/0.3, hs_colmux)
*   output reset pair 0.006 x 23.3 mV 0.19; output latch input PMOS 0.008 x 16.5 mV 0.18; output
*   latch input NMOS 0.002 x 55.5 mV 0.15; lvt PMOS latch pair 0.002 x 22.0 mV 0.06; XN/XP reset
*   pair 0.002 0.06; mux NMOS 0.002 0.03; unselected mux PMOS 0.002 0.02 mV;
*   tail, precharge pull-ups and equaliser 0.000
* root sum 5.72 mV (7.23 mV at the former 3/0.15 input fingers and 4/0.35 latch pair); the NMOS
* latch pair and the input pair hold 92 % of the variance. The tail sets how much the input pair
* gains before the latch takes over: the latch pair's share was 0.816 with a 2/0.15 tail and
* 0.994 with 1/0.25 at the former sizes. Measured at tt: 5.77 mV over 150 samples on the
* extracted column (its first 50, the locked draw, 4.85 mV; 5.23 mV over another extraction's
* draw, before layout-shorter-sa-devices.md) and 3.99 mV over 50 on the schematic.
* At the former sizes and the 2/0.15 tail each sample's own thresholds (ngspice's show ... delvto,
* read in runs outside the repository) times the shares gave back its trip point (correlation
* 0.978 schematic, 0.990 extracted with a slope of 1.035); not repeated at these sizes.
* Shares: `signoff sim signoff/habsense.toml offset --corner tt --schematic --samples 0 --out
* /tmp/me/schem0f`, then `python3 scripts/offset_shares.py /tmp/me/schem0f --work /tmp/me/sharesf`;
* sigmas: `signoff sim signoff/habsense.toml offset --corner tt --samples 150 --out
* /tmp/me/off150_fin` and `... --schematic --samples 50 --out /tmp/me/ofs_c1p`
* (doc/notes/sa-offset-spend.md).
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
* 2.5/0.25 fingers (were 3/0.15): the longer gate lowers each finger's sigma(Vt) from 8.35 to
* 6.1 mV and the narrower one the drains that XN and XP discharge each read; with the latch pair
* at 4/0.25 and the 0.7 um PMOS pair, offset 3.99 against 5.16 mV on the same 50 schematic draws
* and 5.77 mV over 150 extracted (6.55 before), 752.4 fJ a read against 764.5 (tt, extracted).
* 3/0.2 gave 4.12 mV for 765.6 fJ, 3/0.25 3.61 mV for 782.1 fJ; 2.5 um with the 1 um PMOS pair
* made fast mode 0.02 % slower than low power at ff, 105 C (doc/notes/sa-offset-spend.md)
XINP1 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1
XINP2 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1
XINP3 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1
XINP4 XN INP TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1

XINN1 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1
XINN2 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1
XINN3 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1
XINN4 XP INN TAIL VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1

* dummy fingers, one at each end of each drawn row of the pair, so that the end fingers see the
* same neighbours as the inner ones. Off, gate and outer strip on VSS; the inner strip is the
* pair's TAIL strip. Tied wholly to TAIL they added their outer strips and gates to it: 869 fJ
* a read extracted (col-energy-extracted.md)
XDUM1 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1
XDUM2 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1
XDUM3 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1
XDUM4 TAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=2.5 nf=1 ad=0.3625 as=0.4533 pd=2.79 ps=3.862 m=1

* NMOS latch pair: 4/0.25, one finger each. Its share of the offset does not follow its own
* sigma(Vt): 4/0.5 raised the offset (6.16 against 5.16 mV, same 50 schematic draws) and 4/0.25
* left it equal (5.15) for 9.7 fJ less a read than 4/0.35. 3 um saves 15 fJ more but made fast
* mode 0.08 % slower than low power at ff, 105 C (doc/notes/sa-offset-spend.md)
XLATNN OUTN OUTP XN VSS sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XLATNP OUTP OUTN XP VSS sky130_fd_pr__nfet_01v8 L=0.25 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* PMOS latch pair in the forward-biased well: lvt 1/0.35, so that it conducts where both outputs
* stall together (about 0.65 V at ss, -40 C, 1.62 V) and the loop regenerates there. The standard
* 1/0.35 pfet (|Vth| 0.9 V at tt) was off at that point: with 0.1 mV at the inputs the outputs
* hung near 0.65 V for 3 ns (R3-1); with the lvt pair the read resolves in 1.0 ns.
* 0.7 um, not 1: the forward-biased pair turns on early and fights the outputs' common-mode fall,
* and with the slower 2.5/0.25 input pair the 1 um pair made fast mode slower than low power at
* ff, 105 C (-0.021 %); at 0.7 um the least gain is +0.046 % (ff, -40 C), and 3 fJ less a read
XLATPN OUTN OUTP VDD VNW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1
XLATPP OUTP OUTN VDD VNW sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.7 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 m=1

* reset to VDD while SAE is low, in the VDD well; minimum width, the reset has the whole CLK-low phase
XRSTON OUTN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTOP OUTP SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTXN XN SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XRSTXP XP SAE VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends hs_senseamp
