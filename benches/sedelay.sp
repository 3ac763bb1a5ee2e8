Delay line against the weak cell, differential at SAE

* supply
VDD vdd 0 {vdd}

* clock: 10 ns cycle, high 5 ns, through 50 ohm
VCLK clk_src 0 PULSE(0 {vdd} 2.0n 0.08n 0.08n 4.92n 10.0n)
RCLK clk_src clk 50

* reset phase, then low-power mode throughout
VRST rst_src 0 PWL(0 0 1.000n 0 1.080n {vdd})
RRST rst_src rst_n 100
VMODE mode_src 0 0
RMODE mode_src mode 100

* reads at 2, 12, 22 and 32 ns: pair 1, the weak cell, pair 1, the weak cell, EMA 1 from 18 ns.
* CSEL changes 1 ns into CLK low and hs_ctrl's latch passes it at once, so the mux switches during
* the precharge, from a pair whose opposite read pulled INN down, and the weak cell is read right
* after the switch.
VCSEL csel_src 0 PWL(0 {vdd} 8.000n {vdd} 8.080n 0 18.000n 0 18.080n {vdd} 28.000n {vdd} 28.080n 0)
RCSEL csel_src csel 100
VEMA ema_src 0 PWL(0 0 18.000n 0 18.080n {vdd})
REMA ema_src ema 100

* row driver as in the slice: WLT = CLK, WL = CLK AND NOT SAE, row 0 selected throughout
XWLT 0 clk vdd 0 0 vdd vdd wlt sky130_fd_sc_hd__and3b_4
XWL sae clk vdd 0 0 vdd vdd wl sky130_fd_sc_hd__and3b_4

* delay line and control, with the slice's wire estimates on DLY and FBB_EN
XDEL wlt ema dly vdd 0 hs_sedelay
XCTRL clk rst_n csel mode dly pre_n s0 s0_n s1 s1_n sae fbb_en vdd 0 hs_ctrl
CWDLY dly 0 3f
CWFBB fbb_en 0 3f

* slice loads not drawn here
* Gate charge of one column, taken from a transient at tt: SAE 6.7 fF, PRE_N 9.5 fF, S0 and S1
* 1.6 fF, S0_N and S1_N 3.5 fF, a WL gate's A_N input 1.1 fF, a cell's WL pin 0.76 fF. The
* other seven columns and 10 fF of wire on each control line, the second row gate on SAE, the
* other 14 cells on WL.
CSAEL sae 0 58f
CPREL pre_n 0 76f
CS0L s0 0 21f
CS1L s1 0 21f
CS0NL s0_n 0 34f
CS1NL s1_n 0 34f
CWLL wl 0 11f

* sense column; VNW tied to VDD by the parked generator
* The differential is taken as SAE rises, before the SA acts, so the mode does not move it.
XCOL bl0 blb0 bl1 blb1 pre_n s0 s0_n s1 s1_n sae outp outn vnw vdd 0 hs_column
XWELL fbb_en vnw vdd 0 hs_wellbias
XLAT outn outp dout doutb vdd 0 hs_outlatch
CDOUT dout 0 10f

* pair 0: the weak cell reads 0 on row 0, idle rows hold 1 so that they leak from BLB0
XW0_0 wl bl0 blb0 vdd 0 hs_bitcell_weak
XC1_0 0 bl0 blb0 vdd 0 hs_bitcell
XC2_0 0 bl0 blb0 vdd 0 hs_bitcell
XC3_0 0 bl0 blb0 vdd 0 hs_bitcell
XC4_0 0 bl0 blb0 vdd 0 hs_bitcell
XC5_0 0 bl0 blb0 vdd 0 hs_bitcell
XC6_0 0 bl0 blb0 vdd 0 hs_bitcell
XC7_0 0 bl0 blb0 vdd 0 hs_bitcell
XC8_0 0 bl0 blb0 vdd 0 hs_bitcell
XC9_0 0 bl0 blb0 vdd 0 hs_bitcell
XC10_0 0 bl0 blb0 vdd 0 hs_bitcell
XC11_0 0 bl0 blb0 vdd 0 hs_bitcell
XC12_0 0 bl0 blb0 vdd 0 hs_bitcell
XC13_0 0 bl0 blb0 vdd 0 hs_bitcell
XC14_0 0 bl0 blb0 vdd 0 hs_bitcell
XC15_0 0 bl0 blb0 vdd 0 hs_bitcell
XR0 bl0 blb0 vdd 0 0 hs_rows240

* pair 1: a normal cell reads 1 on row 0, the opposite of the weak read; BL1 stays high
XC0_1 wl bl1 blb1 vdd 0 hs_bitcell
XC1_1 0 bl1 blb1 vdd 0 hs_bitcell
XC2_1 0 bl1 blb1 vdd 0 hs_bitcell
XC3_1 0 bl1 blb1 vdd 0 hs_bitcell
XC4_1 0 bl1 blb1 vdd 0 hs_bitcell
XC5_1 0 bl1 blb1 vdd 0 hs_bitcell
XC6_1 0 bl1 blb1 vdd 0 hs_bitcell
XC7_1 0 bl1 blb1 vdd 0 hs_bitcell
XC8_1 0 bl1 blb1 vdd 0 hs_bitcell
XC9_1 0 bl1 blb1 vdd 0 hs_bitcell
XC10_1 0 bl1 blb1 vdd 0 hs_bitcell
XC11_1 0 bl1 blb1 vdd 0 hs_bitcell
XC12_1 0 bl1 blb1 vdd 0 hs_bitcell
XC13_1 0 bl1 blb1 vdd 0 hs_bitcell
XC14_1 0 bl1 blb1 vdd 0 hs_bitcell
XC15_1 0 bl1 blb1 vdd 0 hs_bitcell
XR1 bl1 blb1 vdd 0 0 hs_rows240

* lumped bitline capacitance: 250 fF less the drawn cells, the 240 rows, precharge and mux
.param clump=191f
CBL0 bl0 0 {clump}
CBLB0 blb0 0 {clump}
CBL1 bl1 0 {clump}
CBLB1 blb1 0 {clump}

* start cells and output latch from a defined state
.ic v(xw0_0.q)=0 v(xw0_0.qb)={vdd} v(xc0_1.q)={vdd} v(xc0_1.qb)=0
.ic v(xc1_0.q)={vdd} v(xc1_0.qb)=0 v(xc2_0.q)={vdd} v(xc2_0.qb)=0 v(xc3_0.q)={vdd} v(xc3_0.qb)=0
.ic v(xc4_0.q)={vdd} v(xc4_0.qb)=0 v(xc5_0.q)={vdd} v(xc5_0.qb)=0 v(xc6_0.q)={vdd} v(xc6_0.qb)=0
.ic v(xc7_0.q)={vdd} v(xc7_0.qb)=0 v(xc8_0.q)={vdd} v(xc8_0.qb)=0 v(xc9_0.q)={vdd} v(xc9_0.qb)=0
.ic v(xc10_0.q)={vdd} v(xc10_0.qb)=0 v(xc11_0.q)={vdd} v(xc11_0.qb)=0 v(xc12_0.q)={vdd} v(xc12_0.qb)=0
.ic v(xc13_0.q)={vdd} v(xc13_0.qb)=0 v(xc14_0.q)={vdd} v(xc14_0.qb)=0 v(xc15_0.q)={vdd} v(xc15_0.qb)=0
.ic v(xc1_1.q)={vdd} v(xc1_1.qb)=0 v(xc2_1.q)={vdd} v(xc2_1.qb)=0 v(xc3_1.q)={vdd} v(xc3_1.qb)=0
.ic v(xc4_1.q)={vdd} v(xc4_1.qb)=0 v(xc5_1.q)={vdd} v(xc5_1.qb)=0 v(xc6_1.q)={vdd} v(xc6_1.qb)=0
.ic v(xc7_1.q)={vdd} v(xc7_1.qb)=0 v(xc8_1.q)={vdd} v(xc8_1.qb)=0 v(xc9_1.q)={vdd} v(xc9_1.qb)=0
.ic v(xc10_1.q)={vdd} v(xc10_1.qb)=0 v(xc11_1.q)={vdd} v(xc11_1.qb)=0 v(xc12_1.q)={vdd} v(xc12_1.qb)=0
.ic v(xc13_1.q)={vdd} v(xc13_1.qb)=0 v(xc14_1.q)={vdd} v(xc14_1.qb)=0 v(xc15_1.q)={vdd} v(xc15_1.qb)=0
.ic v(dout)={vdd} v(doutb)=0

.save v(clk) v(wlt) v(wl) v(dly) v(sae) v(bl0) v(blb0) v(bl1) v(xcol.inp) v(xcol.inn) v(dout)

* bitline capacitance: 20 uA for 1 ns out of BL1, less the drift measured after the pulse
* after the mux and WL have settled in the weak read
ICBL bl1 0 PULSE(0 20u 13.300n 20p 20p 0.98n 1u)
.meas tran vcbl1 find v(bl1) at=13.250n
.meas tran vcbl2 find v(bl1) at=14.350n
.meas tran vcbl3 find v(bl1) at=15.450n
.meas tran cbl_ff param='20e-15 / ((vcbl1 - vcbl2) - (vcbl2 - vcbl3)) * 1e15'

* delay, WLT to DLY
.meas tran td0 trig v(wlt) val='vdd/2' rise=2 targ v(dly) val='vdd/2' rise=2
.meas tran td1 trig v(wlt) val='vdd/2' rise=4 targ v(dly) val='vdd/2' rise=4
.meas tran td_ns param='td0 * 1e9'
.meas tran td_ema1_ns param='td1 * 1e9'

* differential at the SA inputs as SAE rises in the weak reads; BL0 falls, so INN - INP
.meas tran inp0 find v(xcol.inp) when v(sae)='vdd/2' rise=2
.meas tran inn0 find v(xcol.inn) when v(sae)='vdd/2' rise=2
.meas tran inp1 find v(xcol.inp) when v(sae)='vdd/2' rise=4
.meas tran inn1 find v(xcol.inn) when v(sae)='vdd/2' rise=4
.meas tran dv_mv param='(inn0 - inp0) * 1000'
.meas tran dv_ema1_mv param='(inn1 - inp1) * 1000'

* the same on the bitlines, for the mux's lag
.meas tran bl0_0 find v(bl0) when v(sae)='vdd/2' rise=2
.meas tran blb0_0 find v(blb0) when v(sae)='vdd/2' rise=2
.meas tran dv_bl_mv param='(blb0_0 - bl0_0) * 1000'

.tran 20p 37n
.end
