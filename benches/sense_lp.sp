Sense delay and read, low-power mode, eight columns

* supply, generator off
VDD vdd 0 {vdd}
VEN en_src 0 0
REN en_src en 1k
XWELL en vnw vdd 0 hs_wellbias

* drive clocks through kit buffers, 30 ohm sources, 60 ps edges
* Reads start at 1, 11 and 21 ns: pair 0, pair 1, pair 0. The first one only sets the latches.
VPRE pre_src 0 PULSE(0 {vdd} 1n 60p 60p 4.94n 10n)
RPRE pre_src pre_in 30
XBPRE pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_8
VSAE sae_src 0 PULSE(0 {vdd} 2.6n 60p 60p 3.34n 10n)
RSAE sae_src sae_in 30
XBSAE sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8
VS0 s0_src 0 PULSE({vdd} 0 11n 60p 60p 9.94n 20n)
RS0 s0_src s0_in 30
XBS0 s0_in 0 0 vdd vdd s0 sky130_fd_sc_hd__buf_8
VS0N s0n_src 0 PULSE(0 {vdd} 11n 60p 60p 9.94n 20n)
RS0N s0n_src s0n_in 30
XBS0N s0n_in 0 0 vdd vdd s0_n sky130_fd_sc_hd__buf_8
VS1 s1_src 0 PULSE(0 {vdd} 11n 60p 60p 9.94n 20n)
RS1 s1_src s1_in 30
XBS1 s1_in 0 0 vdd vdd s1 sky130_fd_sc_hd__buf_8
VS1N s1n_src 0 PULSE({vdd} 0 11n 60p 60p 9.94n 20n)
RS1N s1n_src s1n_in 30
XBS1N s1n_in 0 0 vdd vdd s1_n sky130_fd_sc_hd__buf_8

* stand in for the read cells
* The opening read draws a fixed 17.5 fC. The judged reads draw up to 22 uA until their pair
* differs by dvset, so the differential does not follow the corner's junction capacitance.
.param icell=22u dvset=67.5m qopen=17.5f
VWIN2 win2 0 PULSE(0 1 11.4n 50p 50p 0.95n 100n)
VWIN3 win3 0 PULSE(0 1 21.4n 50p 50p 0.95n 100n)
* column 0: 0 in pair 0 (BL0 falls), 1 in pair 1 (BLB1 falls)
ICELL0A bl0_0 0 PULSE(0 {qopen/1n} 1.4n 50p 50p 0.95n 100n)
BCELL0B blb1_0 0 I={icell} * v(win2) * 0.5 * (1 - tanh((v(bl1_0) - v(blb1_0) - {dvset}) / 1m))
BCELL0C bl0_0 0 I={icell} * v(win3) * 0.5 * (1 - tanh((v(blb0_0) - v(bl0_0) - {dvset}) / 1m))
* columns 1 to 7: the opposite data
ICELL1A blb0_1 0 PULSE(0 {qopen/1n} 1.4n 50p 50p 0.95n 100n)
BCELL1B bl1_1 0 I={icell} * v(win2) * 0.5 * (1 - tanh((v(blb1_1) - v(bl1_1) - {dvset}) / 1m))
BCELL1C blb0_1 0 I={icell} * v(win3) * 0.5 * (1 - tanh((v(bl0_1) - v(blb0_1) - {dvset}) / 1m))
ICELL2A blb0_2 0 PULSE(0 {qopen/1n} 1.4n 50p 50p 0.95n 100n)
BCELL2B bl1_2 0 I={icell} * v(win2) * 0.5 * (1 - tanh((v(blb1_2) - v(bl1_2) - {dvset}) / 1m))
BCELL2C blb0_2 0 I={icell} * v(win3) * 0.5 * (1 - tanh((v(bl0_2) - v(blb0_2) - {dvset}) / 1m))
ICELL3A blb0_3 0 PULSE(0 {qopen/1n} 1.4n 50p 50p 0.95n 100n)
BCELL3B bl1_3 0 I={icell} * v(win2) * 0.5 * (1 - tanh((v(blb1_3) - v(bl1_3) - {dvset}) / 1m))
BCELL3C blb0_3 0 I={icell} * v(win3) * 0.5 * (1 - tanh((v(bl0_3) - v(blb0_3) - {dvset}) / 1m))
ICELL4A blb0_4 0 PULSE(0 {qopen/1n} 1.4n 50p 50p 0.95n 100n)
BCELL4B bl1_4 0 I={icell} * v(win2) * 0.5 * (1 - tanh((v(blb1_4) - v(bl1_4) - {dvset}) / 1m))
BCELL4C blb0_4 0 I={icell} * v(win3) * 0.5 * (1 - tanh((v(bl0_4) - v(blb0_4) - {dvset}) / 1m))
ICELL5A blb0_5 0 PULSE(0 {qopen/1n} 1.4n 50p 50p 0.95n 100n)
BCELL5B bl1_5 0 I={icell} * v(win2) * 0.5 * (1 - tanh((v(blb1_5) - v(bl1_5) - {dvset}) / 1m))
BCELL5C blb0_5 0 I={icell} * v(win3) * 0.5 * (1 - tanh((v(bl0_5) - v(blb0_5) - {dvset}) / 1m))
ICELL6A blb0_6 0 PULSE(0 {qopen/1n} 1.4n 50p 50p 0.95n 100n)
BCELL6B bl1_6 0 I={icell} * v(win2) * 0.5 * (1 - tanh((v(blb1_6) - v(bl1_6) - {dvset}) / 1m))
BCELL6C blb0_6 0 I={icell} * v(win3) * 0.5 * (1 - tanh((v(bl0_6) - v(blb0_6) - {dvset}) / 1m))
ICELL7A blb0_7 0 PULSE(0 {qopen/1n} 1.4n 50p 50p 0.95n 100n)
BCELL7B bl1_7 0 I={icell} * v(win2) * 0.5 * (1 - tanh((v(blb1_7) - v(bl1_7) - {dvset}) / 1m))
BCELL7C blb0_7 0 I={icell} * v(win3) * 0.5 * (1 - tanh((v(bl0_7) - v(blb0_7) - {dvset}) / 1m))

* leak the other 240 rows from the bitline that stays high
XROWS0A bl0_0 blb0_0 vdd 0 0 hs_rows240
XROWS0B bl1_0 blb1_0 0 vdd 0 hs_rows240
XROWS1A bl0_1 blb0_1 0 vdd 0 hs_rows240
XROWS1B bl1_1 blb1_1 vdd 0 0 hs_rows240
XROWS2A bl0_2 blb0_2 0 vdd 0 hs_rows240
XROWS2B bl1_2 blb1_2 vdd 0 0 hs_rows240
XROWS3A bl0_3 blb0_3 0 vdd 0 hs_rows240
XROWS3B bl1_3 blb1_3 vdd 0 0 hs_rows240
XROWS4A bl0_4 blb0_4 0 vdd 0 hs_rows240
XROWS4B bl1_4 blb1_4 vdd 0 0 hs_rows240
XROWS5A bl0_5 blb0_5 0 vdd 0 hs_rows240
XROWS5B bl1_5 blb1_5 vdd 0 0 hs_rows240
XROWS6A bl0_6 blb0_6 0 vdd 0 hs_rows240
XROWS6B bl1_6 blb1_6 vdd 0 0 hs_rows240
XROWS7A bl0_7 blb0_7 0 vdd 0 hs_rows240
XROWS7B bl1_7 blb1_7 vdd 0 0 hs_rows240

* lump the rest of 250 fF a bitline
* The rows and the extracted column add about 78 fF at tt: cbl_ff checks the total.
.param clump=172f
CBL0_0 bl0_0 0 {clump}
CBLB0_0 blb0_0 0 {clump}
CBL1_0 bl1_0 0 {clump}
CBLB1_0 blb1_0 0 {clump}
CBL0_1 bl0_1 0 {clump}
CBLB0_1 blb0_1 0 {clump}
CBL1_1 bl1_1 0 {clump}
CBLB1_1 blb1_1 0 {clump}
CBL0_2 bl0_2 0 {clump}
CBLB0_2 blb0_2 0 {clump}
CBL1_2 bl1_2 0 {clump}
CBLB1_2 blb1_2 0 {clump}
CBL0_3 bl0_3 0 {clump}
CBLB0_3 blb0_3 0 {clump}
CBL1_3 bl1_3 0 {clump}
CBLB1_3 blb1_3 0 {clump}
CBL0_4 bl0_4 0 {clump}
CBLB0_4 blb0_4 0 {clump}
CBL1_4 bl1_4 0 {clump}
CBLB1_4 blb1_4 0 {clump}
CBL0_5 bl0_5 0 {clump}
CBLB0_5 blb0_5 0 {clump}
CBL1_5 bl1_5 0 {clump}
CBLB1_5 blb1_5 0 {clump}
CBL0_6 bl0_6 0 {clump}
CBLB0_6 blb0_6 0 {clump}
CBL1_6 bl1_6 0 {clump}
CBLB1_6 blb1_6 0 {clump}
CBL0_7 bl0_7 0 {clump}
CBLB0_7 blb0_7 0 {clump}
CBL1_7 bl1_7 0 {clump}
CBLB1_7 blb1_7 0 {clump}

* eight columns on one well
XCOL0 bl0_0 blb0_0 bl1_0 blb1_0 pre_n s0 s0_n s1 s1_n sae outp_0 outn_0 vnw vdd 0 hs_column
XCOL1 bl0_1 blb0_1 bl1_1 blb1_1 pre_n s0 s0_n s1 s1_n sae outp_1 outn_1 vnw vdd 0 hs_column
XCOL2 bl0_2 blb0_2 bl1_2 blb1_2 pre_n s0 s0_n s1 s1_n sae outp_2 outn_2 vnw vdd 0 hs_column
XCOL3 bl0_3 blb0_3 bl1_3 blb1_3 pre_n s0 s0_n s1 s1_n sae outp_3 outn_3 vnw vdd 0 hs_column
XCOL4 bl0_4 blb0_4 bl1_4 blb1_4 pre_n s0 s0_n s1 s1_n sae outp_4 outn_4 vnw vdd 0 hs_column
XCOL5 bl0_5 blb0_5 bl1_5 blb1_5 pre_n s0 s0_n s1 s1_n sae outp_5 outn_5 vnw vdd 0 hs_column
XCOL6 bl0_6 blb0_6 bl1_6 blb1_6 pre_n s0 s0_n s1 s1_n sae outp_6 outn_6 vnw vdd 0 hs_column
XCOL7 bl0_7 blb0_7 bl1_7 blb1_7 pre_n s0 s0_n s1 s1_n sae outp_7 outn_7 vnw vdd 0 hs_column

* load each output latch with 10 fF
XLAT0 outn_0 outp_0 dout_0 doutb_0 vdd 0 hs_outlatch
XLAT1 outn_1 outp_1 dout_1 doutb_1 vdd 0 hs_outlatch
XLAT2 outn_2 outp_2 dout_2 doutb_2 vdd 0 hs_outlatch
XLAT3 outn_3 outp_3 dout_3 doutb_3 vdd 0 hs_outlatch
XLAT4 outn_4 outp_4 dout_4 doutb_4 vdd 0 hs_outlatch
XLAT5 outn_5 outp_5 dout_5 doutb_5 vdd 0 hs_outlatch
XLAT6 outn_6 outp_6 dout_6 doutb_6 vdd 0 hs_outlatch
XLAT7 outn_7 outp_7 dout_7 doutb_7 vdd 0 hs_outlatch
CDOUT0 dout_0 0 10f
CDOUT1 dout_1 0 10f
CDOUT2 dout_2 0 10f
CDOUT3 dout_3 0 10f
CDOUT4 dout_4 0 10f
CDOUT5 dout_5 0 10f
CDOUT6 dout_6 0 10f
CDOUT7 dout_7 0 10f

.save v(omin_0) v(omin_1) v(omin_2) v(omin_3) v(omin_4) v(omin_5) v(omin_6) v(omin_7)
.save v(sae) v(bl0_0) v(blb0_0) v(dout_0) v(dout_1) v(dout_2) v(dout_3) v(dout_4) v(dout_5) v(dout_6) v(dout_7)
.save v(xcol0.inp) v(xcol0.inn) v(xcol1.inp) v(xcol1.inn) v(xcol2.inp) v(xcol2.inn) v(xcol3.inp) v(xcol3.inn) v(xcol4.inp) v(xcol4.inn) v(xcol5.inp) v(xcol5.inn) v(xcol6.inp) v(xcol6.inn) v(xcol7.inp) v(xcol7.inn)
.tran 10p 26.6n

* measure bitline capacitance from the opening read's charge into column 0's BL0
* The same line over the same window of the next cycle, unselected and not read, gives the drift.
.meas tran vbl_start find v(bl0_0) at=1.35n
.meas tran vbl_end find v(bl0_0) at=2.5n
.meas tran vbl_drift0 find v(bl0_0) at=11.35n
.meas tran vbl_drift1 find v(bl0_0) at=12.5n
.meas tran cbl_ff param='1e15 * qopen / ((vbl_start - vbl_end) - (vbl_drift0 - vbl_drift1))'

* leakage of the 240 lumped rows (DR-1): column 0's BLB faces storage nodes at 0 (NR = 0) and BL
* faces VDD (NL = VDD), so only BLB leaks; its fall over the same idle window, in mV per ns: the
* leakage and whatever else moves the floating line
.meas tran vblb_drift0 find v(blb0_0) at=11.35n
.meas tran vblb_drift1 find v(blb0_0) at=12.5n
.meas tran blb_fall_mv_per_ns param='1e3 * (vblb_drift0 - vblb_drift1) / 1.15'

* take the differential at the SA inputs as SAE starts to rise
.meas tran dv0_1 find par('v(xcol0.inp) - v(xcol0.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv0_2 find par('v(xcol0.inp) - v(xcol0.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv1_1 find par('v(xcol1.inp) - v(xcol1.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv1_2 find par('v(xcol1.inp) - v(xcol1.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv2_1 find par('v(xcol2.inp) - v(xcol2.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv2_2 find par('v(xcol2.inp) - v(xcol2.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv3_1 find par('v(xcol3.inp) - v(xcol3.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv3_2 find par('v(xcol3.inp) - v(xcol3.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv4_1 find par('v(xcol4.inp) - v(xcol4.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv4_2 find par('v(xcol4.inp) - v(xcol4.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv5_1 find par('v(xcol5.inp) - v(xcol5.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv5_2 find par('v(xcol5.inp) - v(xcol5.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv6_1 find par('v(xcol6.inp) - v(xcol6.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv6_2 find par('v(xcol6.inp) - v(xcol6.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv7_1 find par('v(xcol7.inp) - v(xcol7.inn)') when v(sae)={0.1*vdd} rise=2
.meas tran dv7_2 find par('v(xcol7.inp) - v(xcol7.inn)') when v(sae)={0.1*vdd} rise=3
.meas tran dv_mv param='1000 * min(min(min(min(abs(dv0_1), abs(dv0_2)), min(abs(dv1_1), abs(dv1_2))), min(min(abs(dv2_1), abs(dv2_2)), min(abs(dv3_1), abs(dv3_2)))), min(min(min(abs(dv4_1), abs(dv4_2)), min(abs(dv5_1), abs(dv5_2))), min(min(abs(dv6_1), abs(dv6_2)), min(abs(dv7_1), abs(dv7_2)))))'
.meas tran dv_max_mv param='1000 * max(max(max(max(abs(dv0_1), abs(dv0_2)), max(abs(dv1_1), abs(dv1_2))), max(max(abs(dv2_1), abs(dv2_2)), max(abs(dv3_1), abs(dv3_2)))), max(max(max(abs(dv4_1), abs(dv4_2)), max(abs(dv5_1), abs(dv5_2))), max(max(abs(dv6_1), abs(dv6_2)), max(abs(dv7_1), abs(dv7_2)))))'

* sample DOUT as each judged SAE window opens and closes
.meas tran q0_1s find v(dout_0) when v(sae)={0.1*vdd} rise=2
.meas tran q0_1e find v(dout_0) when v(sae)={vdd/2} fall=2
.meas tran q0_2s find v(dout_0) when v(sae)={0.1*vdd} rise=3
.meas tran q0_2e find v(dout_0) when v(sae)={vdd/2} fall=3
.meas tran q1_1s find v(dout_1) when v(sae)={0.1*vdd} rise=2
.meas tran q1_1e find v(dout_1) when v(sae)={vdd/2} fall=2
.meas tran q1_2s find v(dout_1) when v(sae)={0.1*vdd} rise=3
.meas tran q1_2e find v(dout_1) when v(sae)={vdd/2} fall=3
.meas tran q2_1s find v(dout_2) when v(sae)={0.1*vdd} rise=2
.meas tran q2_1e find v(dout_2) when v(sae)={vdd/2} fall=2
.meas tran q2_2s find v(dout_2) when v(sae)={0.1*vdd} rise=3
.meas tran q2_2e find v(dout_2) when v(sae)={vdd/2} fall=3
.meas tran q3_1s find v(dout_3) when v(sae)={0.1*vdd} rise=2
.meas tran q3_1e find v(dout_3) when v(sae)={vdd/2} fall=2
.meas tran q3_2s find v(dout_3) when v(sae)={0.1*vdd} rise=3
.meas tran q3_2e find v(dout_3) when v(sae)={vdd/2} fall=3
.meas tran q4_1s find v(dout_4) when v(sae)={0.1*vdd} rise=2
.meas tran q4_1e find v(dout_4) when v(sae)={vdd/2} fall=2
.meas tran q4_2s find v(dout_4) when v(sae)={0.1*vdd} rise=3
.meas tran q4_2e find v(dout_4) when v(sae)={vdd/2} fall=3
.meas tran q5_1s find v(dout_5) when v(sae)={0.1*vdd} rise=2
.meas tran q5_1e find v(dout_5) when v(sae)={vdd/2} fall=2
.meas tran q5_2s find v(dout_5) when v(sae)={0.1*vdd} rise=3
.meas tran q5_2e find v(dout_5) when v(sae)={vdd/2} fall=3
.meas tran q6_1s find v(dout_6) when v(sae)={0.1*vdd} rise=2
.meas tran q6_1e find v(dout_6) when v(sae)={vdd/2} fall=2
.meas tran q6_2s find v(dout_6) when v(sae)={0.1*vdd} rise=3
.meas tran q6_2e find v(dout_6) when v(sae)={vdd/2} fall=3
.meas tran q7_1s find v(dout_7) when v(sae)={0.1*vdd} rise=2
.meas tran q7_1e find v(dout_7) when v(sae)={vdd/2} fall=2
.meas tran q7_2s find v(dout_7) when v(sae)={0.1*vdd} rise=3
.meas tran q7_2e find v(dout_7) when v(sae)={vdd/2} fall=3

* count a bit only if DOUT flips inside its window (DR-7)
.meas tran ok0 param='(q0_1s < 0.1*vdd ? 1 : 0) * (q0_1e > 0.9*vdd ? 1 : 0) * (q0_2s > 0.9*vdd ? 1 : 0) * (q0_2e < 0.1*vdd ? 1 : 0)'
.meas tran ok1 param='(q1_1s > 0.9*vdd ? 1 : 0) * (q1_1e < 0.1*vdd ? 1 : 0) * (q1_2s < 0.1*vdd ? 1 : 0) * (q1_2e > 0.9*vdd ? 1 : 0)'
.meas tran ok2 param='(q2_1s > 0.9*vdd ? 1 : 0) * (q2_1e < 0.1*vdd ? 1 : 0) * (q2_2s < 0.1*vdd ? 1 : 0) * (q2_2e > 0.9*vdd ? 1 : 0)'
.meas tran ok3 param='(q3_1s > 0.9*vdd ? 1 : 0) * (q3_1e < 0.1*vdd ? 1 : 0) * (q3_2s < 0.1*vdd ? 1 : 0) * (q3_2e > 0.9*vdd ? 1 : 0)'
.meas tran ok4 param='(q4_1s > 0.9*vdd ? 1 : 0) * (q4_1e < 0.1*vdd ? 1 : 0) * (q4_2s < 0.1*vdd ? 1 : 0) * (q4_2e > 0.9*vdd ? 1 : 0)'
.meas tran ok5 param='(q5_1s > 0.9*vdd ? 1 : 0) * (q5_1e < 0.1*vdd ? 1 : 0) * (q5_2s < 0.1*vdd ? 1 : 0) * (q5_2e > 0.9*vdd ? 1 : 0)'
.meas tran ok6 param='(q6_1s > 0.9*vdd ? 1 : 0) * (q6_1e < 0.1*vdd ? 1 : 0) * (q6_2s < 0.1*vdd ? 1 : 0) * (q6_2e > 0.9*vdd ? 1 : 0)'
.meas tran ok7 param='(q7_1s > 0.9*vdd ? 1 : 0) * (q7_1e < 0.1*vdd ? 1 : 0) * (q7_2s < 0.1*vdd ? 1 : 0) * (q7_2e > 0.9*vdd ? 1 : 0)'
.meas tran correct param='ok0 * ok1 * ok2 * ok3 * ok4 * ok5 * ok6 * ok7'

* time SAE to DOUT, both judged reads of every column
.meas tran d0_1 trig v(sae) val={vdd/2} rise=2 targ v(dout_0) val={vdd/2} td=11n cross=1
.meas tran d0_2 trig v(sae) val={vdd/2} rise=3 targ v(dout_0) val={vdd/2} td=21n cross=1
.meas tran d1_1 trig v(sae) val={vdd/2} rise=2 targ v(dout_1) val={vdd/2} td=11n cross=1
.meas tran d1_2 trig v(sae) val={vdd/2} rise=3 targ v(dout_1) val={vdd/2} td=21n cross=1
.meas tran d2_1 trig v(sae) val={vdd/2} rise=2 targ v(dout_2) val={vdd/2} td=11n cross=1
.meas tran d2_2 trig v(sae) val={vdd/2} rise=3 targ v(dout_2) val={vdd/2} td=21n cross=1
.meas tran d3_1 trig v(sae) val={vdd/2} rise=2 targ v(dout_3) val={vdd/2} td=11n cross=1
.meas tran d3_2 trig v(sae) val={vdd/2} rise=3 targ v(dout_3) val={vdd/2} td=21n cross=1
.meas tran d4_1 trig v(sae) val={vdd/2} rise=2 targ v(dout_4) val={vdd/2} td=11n cross=1
.meas tran d4_2 trig v(sae) val={vdd/2} rise=3 targ v(dout_4) val={vdd/2} td=21n cross=1
.meas tran d5_1 trig v(sae) val={vdd/2} rise=2 targ v(dout_5) val={vdd/2} td=11n cross=1
.meas tran d5_2 trig v(sae) val={vdd/2} rise=3 targ v(dout_5) val={vdd/2} td=21n cross=1
.meas tran d6_1 trig v(sae) val={vdd/2} rise=2 targ v(dout_6) val={vdd/2} td=11n cross=1
.meas tran d6_2 trig v(sae) val={vdd/2} rise=3 targ v(dout_6) val={vdd/2} td=21n cross=1
.meas tran d7_1 trig v(sae) val={vdd/2} rise=2 targ v(dout_7) val={vdd/2} td=11n cross=1
.meas tran d7_2 trig v(sae) val={vdd/2} rise=3 targ v(dout_7) val={vdd/2} td=21n cross=1
.meas tran delay_ns param='1e9 * max(max(max(max(d0_1, d0_2), max(d1_1, d1_2)), max(max(d2_1, d2_2), max(d3_1, d3_2))), max(max(max(d4_1, d4_2), max(d5_1, d5_2)), max(max(d6_1, d6_2), max(d7_1, d7_2))))'

* the SA's own phase: SAE at VDD/2 to the first of OUTP and OUTN at VDD/2, both judged reads of
* every column; the rest of the sense delay is the output latch's
BOMIN0 omin_0 0 V=min(v(outp_0), v(outn_0))
BOMIN1 omin_1 0 V=min(v(outp_1), v(outn_1))
BOMIN2 omin_2 0 V=min(v(outp_2), v(outn_2))
BOMIN3 omin_3 0 V=min(v(outp_3), v(outn_3))
BOMIN4 omin_4 0 V=min(v(outp_4), v(outn_4))
BOMIN5 omin_5 0 V=min(v(outp_5), v(outn_5))
BOMIN6 omin_6 0 V=min(v(outp_6), v(outn_6))
BOMIN7 omin_7 0 V=min(v(outp_7), v(outn_7))
.meas tran sa0_1 trig v(sae) val={vdd/2} rise=2 targ v(omin_0) val={vdd/2} td=11n fall=1
.meas tran sa0_2 trig v(sae) val={vdd/2} rise=3 targ v(omin_0) val={vdd/2} td=21n fall=1
.meas tran sa1_1 trig v(sae) val={vdd/2} rise=2 targ v(omin_1) val={vdd/2} td=11n fall=1
.meas tran sa1_2 trig v(sae) val={vdd/2} rise=3 targ v(omin_1) val={vdd/2} td=21n fall=1
.meas tran sa2_1 trig v(sae) val={vdd/2} rise=2 targ v(omin_2) val={vdd/2} td=11n fall=1
.meas tran sa2_2 trig v(sae) val={vdd/2} rise=3 targ v(omin_2) val={vdd/2} td=21n fall=1
.meas tran sa3_1 trig v(sae) val={vdd/2} rise=2 targ v(omin_3) val={vdd/2} td=11n fall=1
.meas tran sa3_2 trig v(sae) val={vdd/2} rise=3 targ v(omin_3) val={vdd/2} td=21n fall=1
.meas tran sa4_1 trig v(sae) val={vdd/2} rise=2 targ v(omin_4) val={vdd/2} td=11n fall=1
.meas tran sa4_2 trig v(sae) val={vdd/2} rise=3 targ v(omin_4) val={vdd/2} td=21n fall=1
.meas tran sa5_1 trig v(sae) val={vdd/2} rise=2 targ v(omin_5) val={vdd/2} td=11n fall=1
.meas tran sa5_2 trig v(sae) val={vdd/2} rise=3 targ v(omin_5) val={vdd/2} td=21n fall=1
.meas tran sa6_1 trig v(sae) val={vdd/2} rise=2 targ v(omin_6) val={vdd/2} td=11n fall=1
.meas tran sa6_2 trig v(sae) val={vdd/2} rise=3 targ v(omin_6) val={vdd/2} td=21n fall=1
.meas tran sa7_1 trig v(sae) val={vdd/2} rise=2 targ v(omin_7) val={vdd/2} td=11n fall=1
.meas tran sa7_2 trig v(sae) val={vdd/2} rise=3 targ v(omin_7) val={vdd/2} td=21n fall=1
.meas tran sa_phase_ns param='1e9 * max(max(max(max(sa0_1, sa0_2), max(sa1_1, sa1_2)), max(max(sa2_1, sa2_2), max(sa3_1, sa3_2))), max(max(max(sa4_1, sa4_2), max(sa5_1, sa5_2)), max(max(sa6_1, sa6_2), max(sa7_1, sa7_2))))'
.end
