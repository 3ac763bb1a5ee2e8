Sense column alone, reads in both modes

* supply
VDD vdd 0 {vdd}

* generator on at 1 ns, off at 80.5 ns, through the control block's output impedance
VEN en_src 0 PWL(0 0 1n 0 1.2n {vdd} 80.5n {vdd} 80.7n 0)
REN en_src en 1k
XWELL en vnw vdd 0 hs_wellbias

* well decap of the other seven columns, each as XDECAP in hs_column
XDEC1 vnw vdd vnw vnw sky130_fd_pr__pfet_01v8 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDEC2 vnw vdd vnw vnw sky130_fd_pr__pfet_01v8 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDEC3 vnw vdd vnw vnw sky130_fd_pr__pfet_01v8 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDEC4 vnw vdd vnw vnw sky130_fd_pr__pfet_01v8 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDEC5 vnw vdd vnw vnw sky130_fd_pr__pfet_01v8 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDEC6 vnw vdd vnw vnw sky130_fd_pr__pfet_01v8 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1
XDEC7 vnw vdd vnw vnw sky130_fd_pr__pfet_01v8 L=5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1

* clocks through kit buffers, 30 ohm sources, 60 ps edges
* Five reads, at 40 (opening), 60 and 70 ns (fast), 90 and 100 ns (low power). Between reads the
* bitlines stay precharged and SAE low, so the SA never fires on equal lines.
VPRE pre_src 0 PWL(0 0
+ 41n 0 41.06n {vdd} 46n {vdd} 46.06n 0
+ 61n 0 61.06n {vdd} 66n {vdd} 66.06n 0
+ 71n 0 71.06n {vdd} 76n {vdd} 76.06n 0
+ 91n 0 91.06n {vdd} 96n {vdd} 96.06n 0
+ 101n 0 101.06n {vdd} 106n {vdd} 106.06n 0)
RPRE pre_src pre_in 30
XBPRE pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_8
VSAE sae_src 0 PWL(0 0
+ 42.6n 0 42.66n {vdd} 46n {vdd} 46.06n 0
+ 62.6n 0 62.66n {vdd} 66n {vdd} 66.06n 0
+ 72.6n 0 72.66n {vdd} 76n {vdd} 76.06n 0
+ 92.6n 0 92.66n {vdd} 96n {vdd} 96.06n 0
+ 102.6n 0 102.66n {vdd} 106n {vdd} 106.06n 0)
RSAE sae_src sae_in 30
XBSAE sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8

* select pair 1, 0, 1, 0, 1, switching as precharge ends
VS0 s0_src 0 PWL(0 0 61n 0 61.06n {vdd} 71n {vdd} 71.06n 0 91n 0 91.06n {vdd} 101n {vdd} 101.06n 0)
RS0 s0_src s0_in 30
XBS0 s0_in 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_8
VS0N s0n_src 0 PWL(0 {vdd} 61n {vdd} 61.06n 0 71n 0 71.06n {vdd} 91n {vdd} 91.06n 0 101n 0 101.06n {vdd})
RS0N s0n_src s0n_in 30
XBS0N s0n_in 0 0 vdd vdd s0_n sky130_fd_sc_hd__buf_8
VS1 s1_src 0 PWL(0 {vdd} 61n {vdd} 61.06n 0 71n 0 71.06n {vdd} 91n {vdd} 91.06n 0 101n 0 101.06n {vdd})
RS1 s1_src s1_in 30
XBS1 s1_in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_8
VS1N s1n_src 0 PWL(0 0 61n 0 61.06n {vdd} 71n {vdd} 71.06n 0 91n 0 91.06n {vdd} 101n {vdd} 101.06n 0)
RS1N s1n_src s1n_in 30
XBS1N s1n_in 0 0 vdd vdd s1_n sky130_fd_sc_hd__buf_8

* stand in for the read cells: pair 0 holds 0 (BL0 falls), pair 1 holds 1 (BLB1 falls)
* The opening read draws a fixed 17.5 fC. The judged reads draw up to 22 uA until their pair
* differs by dvset, so the differential does not follow the corner's junction capacitance.
.param icell=22u dvset=67.5m qopen=17.5f
VWIN0 win0 0 PWL(0 0 61.4n 0 61.45n 1 62.35n 1 62.4n 0 91.4n 0 91.45n 1 92.35n 1 92.4n 0)
VWIN1 win1 0 PWL(0 0 71.4n 0 71.45n 1 72.35n 1 72.4n 0 101.4n 0 101.45n 1 102.35n 1 102.4n 0)
ICELLOPEN blb1 0 PWL(0 0 41.4n 0 41.45n {qopen/1n} 42.4n {qopen/1n} 42.45n 0)
BCELL0 bl0 0 I={icell} * v(win0) * 0.5 * (1 - tanh((v(blb0) - v(bl0) - {dvset}) / 1m))
BCELL1 blb1 0 I={icell} * v(win1) * 0.5 * (1 - tanh((v(bl1) - v(blb1) - {dvset}) / 1m))

* leak the other 240 rows from the bitline that stays high: the access devices of 240 cells a
* bitline, gate at VSS, source on the stored level, as hs_rows240 does in the other benches; written
* here as kit devices so that every cell this bench loads is drawn
XOFF0L bl0 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF0R blb0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF1L bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF1R blb1 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240

* lump the rest of 250 fF a bitline
.param clump=172f
CBL0 bl0 0 {clump}
CBLB0 blb0 0 {clump}
CBL1 bl1 0 {clump}
CBLB1 blb1 0 {clump}

* column and its output latch, 10 fF on DOUT
XCOL bl0 blb0 bl1 blb1 pre_n s0 s0_n s1 s1_n sae outp outn vnw vdd 0 hs_column
XLAT outn outp dout doutb vdd 0 hs_outlatch
CDOUT dout 0 10f

.save v(vdd) v(vnw) v(sae) v(dout) v(blb1) v(xcol.inp) v(xcol.inn)
.tran 10p 107n

* measure bitline capacitance from the opening read's charge into BLB1
* The same line over the same window of the next read, unselected and not read, gives the drift.
.meas tran vbl_start find v(blb1) at=41.35n
.meas tran vbl_end find v(blb1) at=42.5n
.meas tran vbl_drift0 find v(blb1) at=61.35n
.meas tran vbl_drift1 find v(blb1) at=62.5n
.meas tran cbl_ff param='1e15 * qopen / ((vbl_start - vbl_end) - (vbl_drift0 - vbl_drift1))'

* forward bias as the first fast read and the first low-power read start
.meas tran vfb_fast_v find par('v(vdd) - v(vnw)') at=61n
.meas tran vfb_lp_mv find par('1000 * (v(vdd) - v(vnw))') at=91n

* take the differential of the right sign at the SA inputs as SAE starts to rise
.meas tran dv1 find par('v(xcol.inn) - v(xcol.inp)') when v(sae)={0.1*vdd} rise=2
.meas tran dv2 find par('v(xcol.inp) - v(xcol.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv3 find par('v(xcol.inn) - v(xcol.inp)') when v(sae)={0.1*vdd} rise=4
.meas tran dv4 find par('v(xcol.inp) - v(xcol.inn)') when v(sae)={0.1*vdd} rise=5
.meas tran dv_mv param='1000 * min(min(dv1, dv2), min(dv3, dv4))'

* sample DOUT as each judged SAE window opens and closes
.meas tran q1s find v(dout) when v(sae)={0.1*vdd} rise=2
.meas tran q1e find v(dout) when v(sae)={vdd/2} fall=2
.meas tran q2s find v(dout) when v(sae)={0.1*vdd} rise=3
.meas tran q2e find v(dout) when v(sae)={vdd/2} fall=3
.meas tran q3s find v(dout) when v(sae)={0.1*vdd} rise=4
.meas tran q3e find v(dout) when v(sae)={vdd/2} fall=4
.meas tran q4s find v(dout) when v(sae)={0.1*vdd} rise=5
.meas tran q4e find v(dout) when v(sae)={vdd/2} fall=5

* count a read only if DOUT flips inside its window
.meas tran ok1 param='(q1s > 0.9*vdd ? 1 : 0) * (q1e < 0.1*vdd ? 1 : 0)'
.meas tran ok2 param='(q2s < 0.1*vdd ? 1 : 0) * (q2e > 0.9*vdd ? 1 : 0)'
.meas tran ok3 param='(q3s > 0.9*vdd ? 1 : 0) * (q3e < 0.1*vdd ? 1 : 0)'
.meas tran ok4 param='(q4s < 0.1*vdd ? 1 : 0) * (q4e > 0.9*vdd ? 1 : 0)'
.meas tran correct param='ok1 * ok2 * ok3 * ok4'

* time SAE to DOUT, each judged read
.meas tran d1 trig v(sae) val={vdd/2} rise=2 targ v(dout) val={vdd/2} td=61n cross=1
.meas tran d2 trig v(sae) val={vdd/2} rise=3 targ v(dout) val={vdd/2} td=71n cross=1
.meas tran d3 trig v(sae) val={vdd/2} rise=4 targ v(dout) val={vdd/2} td=91n cross=1
.meas tran d4 trig v(sae) val={vdd/2} rise=5 targ v(dout) val={vdd/2} td=101n cross=1
.meas tran delay_fast_ns param='1e9 * max(d1, d2)'
.meas tran delay_lp_ns param='1e9 * max(d3, d4)'
.meas tran delay_ns param='max(delay_fast_ns, delay_lp_ns)'
.end
