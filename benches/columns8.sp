Eight sense columns and their latches, reads in both modes

* supply
VDD vdd 0 {vdd}

* generator on at 1 ns, off at 80.5 ns, through the control block's output impedance
VEN en_src 0 PWL(0 0 1n 0 1.2n {vdd} 80.5n {vdd} 80.7n 0)
REN en_src en 1k
XWELL en vnw vdd 0 hs_wellbias

* clocks through kit buffers, 30 ohm sources, 60 ps edges
* Between reads the bitlines stay precharged and SAE low, so the SA never fires on equal lines.
VPRE pre_src 0 PWL(0 0 41n 0 41.06n {vdd} 46n {vdd} 46.06n 0 61n 0 61.06n {vdd} 66n {vdd} 66.06n 0 71n 0 71.06n {vdd} 76n {vdd} 76.06n 0 91n 0 91.06n {vdd} 96n {vdd} 96.06n 0 101n 0 101.06n {vdd} 106n {vdd} 106.06n 0)
RPRE pre_src pre_in 30
XBPRE pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_8
VSAE sae_src 0 PWL(0 0 42.6n 0 42.66n {vdd} 46n {vdd} 46.06n 0 62.6n 0 62.66n {vdd} 66n {vdd} 66.06n 0 72.6n 0 72.66n {vdd} 76n {vdd} 76.06n 0 92.6n 0 92.66n {vdd} 96n {vdd} 96.06n 0 102.6n 0 102.66n {vdd} 106n {vdd} 106.06n 0)
RSAE sae_src sae_in 30
XBSAE sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8

* select the pair of each read, switching as precharge ends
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

* stand in for the read cells: even columns hold 0 in pair 0 and 1 in pair 1, odd columns the
* opposite. The opening read draws a fixed 17.5 fC. The judged reads draw up to 22 uA until their
* pair differs by dvset, so the differential does not follow the corner's junction capacitance.
.param icell=22u dvset=67.5m qopen=17.5f
VWIN0 win0 0 PWL(0 0 61.4n 0 61.45n 1 62.35n 1 62.4n 0 91.4n 0 91.45n 1 92.35n 1 92.4n 0)
VWIN1 win1 0 PWL(0 0 71.4n 0 71.45n 1 72.35n 1 72.4n 0 101.4n 0 101.45n 1 102.35n 1 102.4n 0)
ICELLOPEN0 blb1 0 PWL(0 0 41.4n 0 41.45n {qopen/1n} 42.4n {qopen/1n} 42.45n 0)
BCELL0_0 bl0 0 I={icell} * v(win0) * 0.5 * (1 - tanh((v(blb0) - v(bl0) - {dvset}) / 1m))
BCELL0_1 blb1 0 I={icell} * v(win1) * 0.5 * (1 - tanh((v(bl1) - v(blb1) - {dvset}) / 1m))
ICELLOPEN1 bl3 0 PWL(0 0 41.4n 0 41.45n {qopen/1n} 42.4n {qopen/1n} 42.45n 0)
BCELL1_0 blb2 0 I={icell} * v(win0) * 0.5 * (1 - tanh((v(bl2) - v(blb2) - {dvset}) / 1m))
BCELL1_1 bl3 0 I={icell} * v(win1) * 0.5 * (1 - tanh((v(blb3) - v(bl3) - {dvset}) / 1m))
ICELLOPEN2 blb5 0 PWL(0 0 41.4n 0 41.45n {qopen/1n} 42.4n {qopen/1n} 42.45n 0)
BCELL2_0 bl4 0 I={icell} * v(win0) * 0.5 * (1 - tanh((v(blb4) - v(bl4) - {dvset}) / 1m))
BCELL2_1 blb5 0 I={icell} * v(win1) * 0.5 * (1 - tanh((v(bl5) - v(blb5) - {dvset}) / 1m))
ICELLOPEN3 bl7 0 PWL(0 0 41.4n 0 41.45n {qopen/1n} 42.4n {qopen/1n} 42.45n 0)
BCELL3_0 blb6 0 I={icell} * v(win0) * 0.5 * (1 - tanh((v(bl6) - v(blb6) - {dvset}) / 1m))
BCELL3_1 bl7 0 I={icell} * v(win1) * 0.5 * (1 - tanh((v(blb7) - v(bl7) - {dvset}) / 1m))
ICELLOPEN4 blb9 0 PWL(0 0 41.4n 0 41.45n {qopen/1n} 42.4n {qopen/1n} 42.45n 0)
BCELL4_0 bl8 0 I={icell} * v(win0) * 0.5 * (1 - tanh((v(blb8) - v(bl8) - {dvset}) / 1m))
BCELL4_1 blb9 0 I={icell} * v(win1) * 0.5 * (1 - tanh((v(bl9) - v(blb9) - {dvset}) / 1m))
ICELLOPEN5 bl11 0 PWL(0 0 41.4n 0 41.45n {qopen/1n} 42.4n {qopen/1n} 42.45n 0)
BCELL5_0 blb10 0 I={icell} * v(win0) * 0.5 * (1 - tanh((v(bl10) - v(blb10) - {dvset}) / 1m))
BCELL5_1 bl11 0 I={icell} * v(win1) * 0.5 * (1 - tanh((v(blb11) - v(bl11) - {dvset}) / 1m))
ICELLOPEN6 blb13 0 PWL(0 0 41.4n 0 41.45n {qopen/1n} 42.4n {qopen/1n} 42.45n 0)
BCELL6_0 bl12 0 I={icell} * v(win0) * 0.5 * (1 - tanh((v(blb12) - v(bl12) - {dvset}) / 1m))
BCELL6_1 blb13 0 I={icell} * v(win1) * 0.5 * (1 - tanh((v(bl13) - v(blb13) - {dvset}) / 1m))
ICELLOPEN7 bl15 0 PWL(0 0 41.4n 0 41.45n {qopen/1n} 42.4n {qopen/1n} 42.45n 0)
BCELL7_0 blb14 0 I={icell} * v(win0) * 0.5 * (1 - tanh((v(bl14) - v(blb14) - {dvset}) / 1m))
BCELL7_1 bl15 0 I={icell} * v(win1) * 0.5 * (1 - tanh((v(blb15) - v(bl15) - {dvset}) / 1m))

* leak the other 240 rows from the bitline that stays high: the access devices of 240 cells a
* bitline, gate at VSS, source on the stored level, written as kit devices so that every cell
* this bench loads is drawn
XOFF_bl0 bl0 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb0 blb0 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb1 blb1 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl1 bl1 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb2 blb2 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl2 bl2 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl3 bl3 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb3 blb3 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl4 bl4 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb4 blb4 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb5 blb5 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl5 bl5 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb6 blb6 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl6 bl6 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl7 bl7 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb7 blb7 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl8 bl8 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb8 blb8 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb9 blb9 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl9 bl9 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb10 blb10 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl10 bl10 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl11 bl11 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb11 blb11 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl12 bl12 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb12 blb12 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb13 blb13 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl13 bl13 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb14 blb14 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl14 bl14 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_bl15 bl15 0 vdd 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240
XOFF_blb15 blb15 0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=240

* lump the rest of 250 fF a bitline (cbl_ff shows the total)
.param clump=172f
CBL0 bl0 0 {clump}
CBLB0 blb0 0 {clump}
CBL1 bl1 0 {clump}
CBLB1 blb1 0 {clump}
CBL2 bl2 0 {clump}
CBLB2 blb2 0 {clump}
CBL3 bl3 0 {clump}
CBLB3 blb3 0 {clump}
CBL4 bl4 0 {clump}
CBLB4 blb4 0 {clump}
CBL5 bl5 0 {clump}
CBLB5 blb5 0 {clump}
CBL6 bl6 0 {clump}
CBLB6 blb6 0 {clump}
CBL7 bl7 0 {clump}
CBLB7 blb7 0 {clump}
CBL8 bl8 0 {clump}
CBLB8 blb8 0 {clump}
CBL9 bl9 0 {clump}
CBLB9 blb9 0 {clump}
CBL10 bl10 0 {clump}
CBLB10 blb10 0 {clump}
CBL11 bl11 0 {clump}
CBLB11 blb11 0 {clump}
CBL12 bl12 0 {clump}
CBLB12 blb12 0 {clump}
CBL13 bl13 0 {clump}
CBLB13 blb13 0 {clump}
CBL14 bl14 0 {clump}
CBLB14 blb14 0 {clump}
CBL15 bl15 0 {clump}
CBLB15 blb15 0 {clump}

* the array, 10 fF on each DOUT
XARR bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ pre_n s0 s0_n s1 s1_n sae dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 vnw vdd 0 hs_columns8
CDOUT0 dout0 0 10f
CDOUT1 dout1 0 10f
CDOUT2 dout2 0 10f
CDOUT3 dout3 0 10f
CDOUT4 dout4 0 10f
CDOUT5 dout5 0 10f
CDOUT6 dout6 0 10f
CDOUT7 dout7 0 10f

.save v(vdd) v(vnw) v(sae) v(blb1) v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6) v(dout7)
.save v(xarr.xcol0.inp) v(xarr.xcol0.inn) v(xarr.xcol1.inp) v(xarr.xcol1.inn) v(xarr.xcol2.inp) v(xarr.xcol2.inn) v(xarr.xcol3.inp) v(xarr.xcol3.inn) v(xarr.xcol4.inp) v(xarr.xcol4.inn) v(xarr.xcol5.inp) v(xarr.xcol5.inn) v(xarr.xcol6.inp) v(xarr.xcol6.inn) v(xarr.xcol7.inp) v(xarr.xcol7.inn)
.tran 10p 107n

* measure bitline capacitance from the opening read's charge into column 0's falling line
* The same line over the same window of the next read, unselected and not read, gives the drift.
.meas tran vbl_start find v(blb1) at=41.35n
.meas tran vbl_end find v(blb1) at=42.5n
.meas tran vbl_drift0 find v(blb1) at=61.35n
.meas tran vbl_drift1 find v(blb1) at=62.5n
.meas tran cbl_ff param='1e15 * qopen / ((vbl_start - vbl_end) - (vbl_drift0 - vbl_drift1))'

* forward bias as the first fast read and the first low-power read start
.meas tran vfb_fast_v find par('v(vdd) - v(vnw)') at=61n
.meas tran vfb_lp_mv find par('1000 * (v(vdd) - v(vnw))') at=91n

* differential of the right sign at each SA as SAE starts to rise (a 1 reads INP above INN)
.meas tran dv0_2 find par('v(xarr.xcol0.inn) - v(xarr.xcol0.inp)') when v(sae)={0.1*vdd} rise=2
.meas tran dv0_3 find par('v(xarr.xcol0.inp) - v(xarr.xcol0.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv0_4 find par('v(xarr.xcol0.inn) - v(xarr.xcol0.inp)') when v(sae)={0.1*vdd} rise=4
.meas tran dv0_5 find par('v(xarr.xcol0.inp) - v(xarr.xcol0.inn)') when v(sae)={0.1*vdd} rise=5
.meas tran dv1_2 find par('v(xarr.xcol1.inp) - v(xarr.xcol1.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv1_3 find par('v(xarr.xcol1.inn) - v(xarr.xcol1.inp)') when v(sae)={0.1*vdd} rise=3
.meas tran dv1_4 find par('v(xarr.xcol1.inp) - v(xarr.xcol1.inn)') when v(sae)={0.1*vdd} rise=4
.meas tran dv1_5 find par('v(xarr.xcol1.inn) - v(xarr.xcol1.inp)') when v(sae)={0.1*vdd} rise=5
.meas tran dv2_2 find par('v(xarr.xcol2.inn) - v(xarr.xcol2.inp)') when v(sae)={0.1*vdd} rise=2
.meas tran dv2_3 find par('v(xarr.xcol2.inp) - v(xarr.xcol2.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv2_4 find par('v(xarr.xcol2.inn) - v(xarr.xcol2.inp)') when v(sae)={0.1*vdd} rise=4
.meas tran dv2_5 find par('v(xarr.xcol2.inp) - v(xarr.xcol2.inn)') when v(sae)={0.1*vdd} rise=5
.meas tran dv3_2 find par('v(xarr.xcol3.inp) - v(xarr.xcol3.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv3_3 find par('v(xarr.xcol3.inn) - v(xarr.xcol3.inp)') when v(sae)={0.1*vdd} rise=3
.meas tran dv3_4 find par('v(xarr.xcol3.inp) - v(xarr.xcol3.inn)') when v(sae)={0.1*vdd} rise=4
.meas tran dv3_5 find par('v(xarr.xcol3.inn) - v(xarr.xcol3.inp)') when v(sae)={0.1*vdd} rise=5
.meas tran dv4_2 find par('v(xarr.xcol4.inn) - v(xarr.xcol4.inp)') when v(sae)={0.1*vdd} rise=2
.meas tran dv4_3 find par('v(xarr.xcol4.inp) - v(xarr.xcol4.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv4_4 find par('v(xarr.xcol4.inn) - v(xarr.xcol4.inp)') when v(sae)={0.1*vdd} rise=4
.meas tran dv4_5 find par('v(xarr.xcol4.inp) - v(xarr.xcol4.inn)') when v(sae)={0.1*vdd} rise=5
.meas tran dv5_2 find par('v(xarr.xcol5.inp) - v(xarr.xcol5.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv5_3 find par('v(xarr.xcol5.inn) - v(xarr.xcol5.inp)') when v(sae)={0.1*vdd} rise=3
.meas tran dv5_4 find par('v(xarr.xcol5.inp) - v(xarr.xcol5.inn)') when v(sae)={0.1*vdd} rise=4
.meas tran dv5_5 find par('v(xarr.xcol5.inn) - v(xarr.xcol5.inp)') when v(sae)={0.1*vdd} rise=5
.meas tran dv6_2 find par('v(xarr.xcol6.inn) - v(xarr.xcol6.inp)') when v(sae)={0.1*vdd} rise=2
.meas tran dv6_3 find par('v(xarr.xcol6.inp) - v(xarr.xcol6.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv6_4 find par('v(xarr.xcol6.inn) - v(xarr.xcol6.inp)') when v(sae)={0.1*vdd} rise=4
.meas tran dv6_5 find par('v(xarr.xcol6.inp) - v(xarr.xcol6.inn)') when v(sae)={0.1*vdd} rise=5
.meas tran dv7_2 find par('v(xarr.xcol7.inp) - v(xarr.xcol7.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv7_3 find par('v(xarr.xcol7.inn) - v(xarr.xcol7.inp)') when v(sae)={0.1*vdd} rise=3
.meas tran dv7_4 find par('v(xarr.xcol7.inp) - v(xarr.xcol7.inn)') when v(sae)={0.1*vdd} rise=4
.meas tran dv7_5 find par('v(xarr.xcol7.inn) - v(xarr.xcol7.inp)') when v(sae)={0.1*vdd} rise=5

* DOUT as each judged SAE window opens and closes; a read counts only if DOUT flips inside it
.meas tran q0_2s find v(dout0) when v(sae)={0.1*vdd} rise=2
.meas tran q0_2e find v(dout0) when v(sae)={vdd/2} fall=2
.meas tran q0_3s find v(dout0) when v(sae)={0.1*vdd} rise=3
.meas tran q0_3e find v(dout0) when v(sae)={vdd/2} fall=3
.meas tran q0_4s find v(dout0) when v(sae)={0.1*vdd} rise=4
.meas tran q0_4e find v(dout0) when v(sae)={vdd/2} fall=4
.meas tran q0_5s find v(dout0) when v(sae)={0.1*vdd} rise=5
.meas tran q0_5e find v(dout0) when v(sae)={vdd/2} fall=5
.meas tran ok0 param='(q0_2s > 0.9*vdd ? 1 : 0) * (q0_2e < 0.1*vdd ? 1 : 0) * (q0_3s < 0.1*vdd ? 1 : 0) * (q0_3e > 0.9*vdd ? 1 : 0) * (q0_4s > 0.9*vdd ? 1 : 0) * (q0_4e < 0.1*vdd ? 1 : 0) * (q0_5s < 0.1*vdd ? 1 : 0) * (q0_5e > 0.9*vdd ? 1 : 0)'
.meas tran q1_2s find v(dout1) when v(sae)={0.1*vdd} rise=2
.meas tran q1_2e find v(dout1) when v(sae)={vdd/2} fall=2
.meas tran q1_3s find v(dout1) when v(sae)={0.1*vdd} rise=3
.meas tran q1_3e find v(dout1) when v(sae)={vdd/2} fall=3
.meas tran q1_4s find v(dout1) when v(sae)={0.1*vdd} rise=4
.meas tran q1_4e find v(dout1) when v(sae)={vdd/2} fall=4
.meas tran q1_5s find v(dout1) when v(sae)={0.1*vdd} rise=5
.meas tran q1_5e find v(dout1) when v(sae)={vdd/2} fall=5
.meas tran ok1 param='(q1_2s < 0.1*vdd ? 1 : 0) * (q1_2e > 0.9*vdd ? 1 : 0) * (q1_3s > 0.9*vdd ? 1 : 0) * (q1_3e < 0.1*vdd ? 1 : 0) * (q1_4s < 0.1*vdd ? 1 : 0) * (q1_4e > 0.9*vdd ? 1 : 0) * (q1_5s > 0.9*vdd ? 1 : 0) * (q1_5e < 0.1*vdd ? 1 : 0)'
.meas tran q2_2s find v(dout2) when v(sae)={0.1*vdd} rise=2
.meas tran q2_2e find v(dout2) when v(sae)={vdd/2} fall=2
.meas tran q2_3s find v(dout2) when v(sae)={0.1*vdd} rise=3
.meas tran q2_3e find v(dout2) when v(sae)={vdd/2} fall=3
.meas tran q2_4s find v(dout2) when v(sae)={0.1*vdd} rise=4
.meas tran q2_4e find v(dout2) when v(sae)={vdd/2} fall=4
.meas tran q2_5s find v(dout2) when v(sae)={0.1*vdd} rise=5
.meas tran q2_5e find v(dout2) when v(sae)={vdd/2} fall=5
.meas tran ok2 param='(q2_2s > 0.9*vdd ? 1 : 0) * (q2_2e < 0.1*vdd ? 1 : 0) * (q2_3s < 0.1*vdd ? 1 : 0) * (q2_3e > 0.9*vdd ? 1 : 0) * (q2_4s > 0.9*vdd ? 1 : 0) * (q2_4e < 0.1*vdd ? 1 : 0) * (q2_5s < 0.1*vdd ? 1 : 0) * (q2_5e > 0.9*vdd ? 1 : 0)'
.meas tran q3_2s find v(dout3) when v(sae)={0.1*vdd} rise=2
.meas tran q3_2e find v(dout3) when v(sae)={vdd/2} fall=2
.meas tran q3_3s find v(dout3) when v(sae)={0.1*vdd} rise=3
.meas tran q3_3e find v(dout3) when v(sae)={vdd/2} fall=3
.meas tran q3_4s find v(dout3) when v(sae)={0.1*vdd} rise=4
.meas tran q3_4e find v(dout3) when v(sae)={vdd/2} fall=4
.meas tran q3_5s find v(dout3) when v(sae)={0.1*vdd} rise=5
.meas tran q3_5e find v(dout3) when v(sae)={vdd/2} fall=5
.meas tran ok3 param='(q3_2s < 0.1*vdd ? 1 : 0) * (q3_2e > 0.9*vdd ? 1 : 0) * (q3_3s > 0.9*vdd ? 1 : 0) * (q3_3e < 0.1*vdd ? 1 : 0) * (q3_4s < 0.1*vdd ? 1 : 0) * (q3_4e > 0.9*vdd ? 1 : 0) * (q3_5s > 0.9*vdd ? 1 : 0) * (q3_5e < 0.1*vdd ? 1 : 0)'
.meas tran q4_2s find v(dout4) when v(sae)={0.1*vdd} rise=2
.meas tran q4_2e find v(dout4) when v(sae)={vdd/2} fall=2
.meas tran q4_3s find v(dout4) when v(sae)={0.1*vdd} rise=3
.meas tran q4_3e find v(dout4) when v(sae)={vdd/2} fall=3
.meas tran q4_4s find v(dout4) when v(sae)={0.1*vdd} rise=4
.meas tran q4_4e find v(dout4) when v(sae)={vdd/2} fall=4
.meas tran q4_5s find v(dout4) when v(sae)={0.1*vdd} rise=5
.meas tran q4_5e find v(dout4) when v(sae)={vdd/2} fall=5
.meas tran ok4 param='(q4_2s > 0.9*vdd ? 1 : 0) * (q4_2e < 0.1*vdd ? 1 : 0) * (q4_3s < 0.1*vdd ? 1 : 0) * (q4_3e > 0.9*vdd ? 1 : 0) * (q4_4s > 0.9*vdd ? 1 : 0) * (q4_4e < 0.1*vdd ? 1 : 0) * (q4_5s < 0.1*vdd ? 1 : 0) * (q4_5e > 0.9*vdd ? 1 : 0)'
.meas tran q5_2s find v(dout5) when v(sae)={0.1*vdd} rise=2
.meas tran q5_2e find v(dout5) when v(sae)={vdd/2} fall=2
.meas tran q5_3s find v(dout5) when v(sae)={0.1*vdd} rise=3
.meas tran q5_3e find v(dout5) when v(sae)={vdd/2} fall=3
.meas tran q5_4s find v(dout5) when v(sae)={0.1*vdd} rise=4
.meas tran q5_4e find v(dout5) when v(sae)={vdd/2} fall=4
.meas tran q5_5s find v(dout5) when v(sae)={0.1*vdd} rise=5
.meas tran q5_5e find v(dout5) when v(sae)={vdd/2} fall=5
.meas tran ok5 param='(q5_2s < 0.1*vdd ? 1 : 0) * (q5_2e > 0.9*vdd ? 1 : 0) * (q5_3s > 0.9*vdd ? 1 : 0) * (q5_3e < 0.1*vdd ? 1 : 0) * (q5_4s < 0.1*vdd ? 1 : 0) * (q5_4e > 0.9*vdd ? 1 : 0) * (q5_5s > 0.9*vdd ? 1 : 0) * (q5_5e < 0.1*vdd ? 1 : 0)'
.meas tran q6_2s find v(dout6) when v(sae)={0.1*vdd} rise=2
.meas tran q6_2e find v(dout6) when v(sae)={vdd/2} fall=2
.meas tran q6_3s find v(dout6) when v(sae)={0.1*vdd} rise=3
.meas tran q6_3e find v(dout6) when v(sae)={vdd/2} fall=3
.meas tran q6_4s find v(dout6) when v(sae)={0.1*vdd} rise=4
.meas tran q6_4e find v(dout6) when v(sae)={vdd/2} fall=4
.meas tran q6_5s find v(dout6) when v(sae)={0.1*vdd} rise=5
.meas tran q6_5e find v(dout6) when v(sae)={vdd/2} fall=5
.meas tran ok6 param='(q6_2s > 0.9*vdd ? 1 : 0) * (q6_2e < 0.1*vdd ? 1 : 0) * (q6_3s < 0.1*vdd ? 1 : 0) * (q6_3e > 0.9*vdd ? 1 : 0) * (q6_4s > 0.9*vdd ? 1 : 0) * (q6_4e < 0.1*vdd ? 1 : 0) * (q6_5s < 0.1*vdd ? 1 : 0) * (q6_5e > 0.9*vdd ? 1 : 0)'
.meas tran q7_2s find v(dout7) when v(sae)={0.1*vdd} rise=2
.meas tran q7_2e find v(dout7) when v(sae)={vdd/2} fall=2
.meas tran q7_3s find v(dout7) when v(sae)={0.1*vdd} rise=3
.meas tran q7_3e find v(dout7) when v(sae)={vdd/2} fall=3
.meas tran q7_4s find v(dout7) when v(sae)={0.1*vdd} rise=4
.meas tran q7_4e find v(dout7) when v(sae)={vdd/2} fall=4
.meas tran q7_5s find v(dout7) when v(sae)={0.1*vdd} rise=5
.meas tran q7_5e find v(dout7) when v(sae)={vdd/2} fall=5
.meas tran ok7 param='(q7_2s < 0.1*vdd ? 1 : 0) * (q7_2e > 0.9*vdd ? 1 : 0) * (q7_3s > 0.9*vdd ? 1 : 0) * (q7_3e < 0.1*vdd ? 1 : 0) * (q7_4s < 0.1*vdd ? 1 : 0) * (q7_4e > 0.9*vdd ? 1 : 0) * (q7_5s > 0.9*vdd ? 1 : 0) * (q7_5e < 0.1*vdd ? 1 : 0)'
.meas tran correct param='ok0 * ok1 * ok2 * ok3 * ok4 * ok5 * ok6 * ok7'

* SAE to DOUT, each judged read of each column
.meas tran d0_2 trig v(sae) val={vdd/2} rise=2 targ v(dout0) val={vdd/2} td=61n cross=1
.meas tran d0_3 trig v(sae) val={vdd/2} rise=3 targ v(dout0) val={vdd/2} td=71n cross=1
.meas tran d0_4 trig v(sae) val={vdd/2} rise=4 targ v(dout0) val={vdd/2} td=91n cross=1
.meas tran d0_5 trig v(sae) val={vdd/2} rise=5 targ v(dout0) val={vdd/2} td=101n cross=1
.meas tran d1_2 trig v(sae) val={vdd/2} rise=2 targ v(dout1) val={vdd/2} td=61n cross=1
.meas tran d1_3 trig v(sae) val={vdd/2} rise=3 targ v(dout1) val={vdd/2} td=71n cross=1
.meas tran d1_4 trig v(sae) val={vdd/2} rise=4 targ v(dout1) val={vdd/2} td=91n cross=1
.meas tran d1_5 trig v(sae) val={vdd/2} rise=5 targ v(dout1) val={vdd/2} td=101n cross=1
.meas tran d2_2 trig v(sae) val={vdd/2} rise=2 targ v(dout2) val={vdd/2} td=61n cross=1
.meas tran d2_3 trig v(sae) val={vdd/2} rise=3 targ v(dout2) val={vdd/2} td=71n cross=1
.meas tran d2_4 trig v(sae) val={vdd/2} rise=4 targ v(dout2) val={vdd/2} td=91n cross=1
.meas tran d2_5 trig v(sae) val={vdd/2} rise=5 targ v(dout2) val={vdd/2} td=101n cross=1
.meas tran d3_2 trig v(sae) val={vdd/2} rise=2 targ v(dout3) val={vdd/2} td=61n cross=1
.meas tran d3_3 trig v(sae) val={vdd/2} rise=3 targ v(dout3) val={vdd/2} td=71n cross=1
.meas tran d3_4 trig v(sae) val={vdd/2} rise=4 targ v(dout3) val={vdd/2} td=91n cross=1
.meas tran d3_5 trig v(sae) val={vdd/2} rise=5 targ v(dout3) val={vdd/2} td=101n cross=1
.meas tran d4_2 trig v(sae) val={vdd/2} rise=2 targ v(dout4) val={vdd/2} td=61n cross=1
.meas tran d4_3 trig v(sae) val={vdd/2} rise=3 targ v(dout4) val={vdd/2} td=71n cross=1
.meas tran d4_4 trig v(sae) val={vdd/2} rise=4 targ v(dout4) val={vdd/2} td=91n cross=1
.meas tran d4_5 trig v(sae) val={vdd/2} rise=5 targ v(dout4) val={vdd/2} td=101n cross=1
.meas tran d5_2 trig v(sae) val={vdd/2} rise=2 targ v(dout5) val={vdd/2} td=61n cross=1
.meas tran d5_3 trig v(sae) val={vdd/2} rise=3 targ v(dout5) val={vdd/2} td=71n cross=1
.meas tran d5_4 trig v(sae) val={vdd/2} rise=4 targ v(dout5) val={vdd/2} td=91n cross=1
.meas tran d5_5 trig v(sae) val={vdd/2} rise=5 targ v(dout5) val={vdd/2} td=101n cross=1
.meas tran d6_2 trig v(sae) val={vdd/2} rise=2 targ v(dout6) val={vdd/2} td=61n cross=1
.meas tran d6_3 trig v(sae) val={vdd/2} rise=3 targ v(dout6) val={vdd/2} td=71n cross=1
.meas tran d6_4 trig v(sae) val={vdd/2} rise=4 targ v(dout6) val={vdd/2} td=91n cross=1
.meas tran d6_5 trig v(sae) val={vdd/2} rise=5 targ v(dout6) val={vdd/2} td=101n cross=1
.meas tran d7_2 trig v(sae) val={vdd/2} rise=2 targ v(dout7) val={vdd/2} td=61n cross=1
.meas tran d7_3 trig v(sae) val={vdd/2} rise=3 targ v(dout7) val={vdd/2} td=71n cross=1
.meas tran d7_4 trig v(sae) val={vdd/2} rise=4 targ v(dout7) val={vdd/2} td=91n cross=1
.meas tran d7_5 trig v(sae) val={vdd/2} rise=5 targ v(dout7) val={vdd/2} td=101n cross=1
.meas tran delay_fast_ns param='1e9 * max(max(max(max(d0_2, d0_3), max(d1_2, d1_3)), max(max(d2_2, d2_3), max(d3_2, d3_3))), max(max(max(d4_2, d4_3), max(d5_2, d5_3)), max(max(d6_2, d6_3), max(d7_2, d7_3))))'
.meas tran delay_lp_ns param='1e9 * max(max(max(max(d0_4, d0_5), max(d1_4, d1_5)), max(max(d2_4, d2_5), max(d3_4, d3_5))), max(max(max(d4_4, d4_5), max(d5_4, d5_5)), max(max(d6_4, d6_5), max(d7_4, d7_5))))'
.meas tran delay_ns param='max(delay_fast_ns, delay_lp_ns)'
.meas tran dv_mv param='1000 * min(min(min(min(min(dv0_2, dv0_3), min(dv0_4, dv0_5)), min(min(dv1_2, dv1_3), min(dv1_4, dv1_5))), min(min(min(dv2_2, dv2_3), min(dv2_4, dv2_5)), min(min(dv3_2, dv3_3), min(dv3_4, dv3_5)))), min(min(min(min(dv4_2, dv4_3), min(dv4_4, dv4_5)), min(min(dv5_2, dv5_3), min(dv5_4, dv5_5))), min(min(min(dv6_2, dv6_3), min(dv6_4, dv6_5)), min(min(dv7_2, dv7_3), min(dv7_4, dv7_5)))))'
.end
