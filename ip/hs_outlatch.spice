* Output set-reset latch

.subckt hs_outlatch SN RN Q QB VDD VSS
* An inverter on each SA output, then a NOR set-reset latch: each SA output sees one inverter's two
* gates whatever the latch holds, so OUTP and OUTN load equally in either state. DOUT (Q) goes to 1
* when OUTN (SN) falls, to 0 when OUTP (RN) falls, and holds while both are high.

* input inverters: 0.84/0.42 um, 1.26 um of gate on each SA output (a NAND latch input had 2.5 um),
* the same in either held state: the SA trip moves by 0.2 mV (the bisection step) between Q = 0 and
* Q = 1 held, against 9.6 mV with the NAND latch (tt, no mismatch, bisection of the offset deck)
XINSP S SN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XINSN S SN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
XINRP R RN VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1
XINRN R RN VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* set side: QB = NOR(S, Q); the input device pulls QB down alone, the stacked PMOS is already off
XQBPS QBM S VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XQBPQ QB Q QBM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XQBNS QB S VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XQBNQ QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1

* reset side: Q = NOR(R, QB); stacked 1.5 um PMOS drive DOUT's 10 fF (sense delay 0.65 ns, ss, 105 C);
* 2 um cost 6 fJ a read on S, R and the stack nodes
XQPR QM R VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XQPQB Q QB QM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=1
XQNR Q R VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.1885 pd=1.88 ps=1.88 m=1
XQNQB Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1
.ends hs_outlatch
