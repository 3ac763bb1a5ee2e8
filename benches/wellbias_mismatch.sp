Well-bias generator: settled forward bias
* Power-up with EN low, EN rises at 30 ns, and fbb_v is averaged from 85 to 95 ns after that edge,
* as benches/wellbias.sp averages it after its EN edge at 150 ns. The generator, its load on VNW
* and its drive are that bench's; the reads, the second switch, the load step and the supply
* steps, which all come later there, are left out. The instances are that bench's, in its order,
* so a seed draws the same devices in both.

* supply: 10 ns ramp, and the generator's own ammeter
VDD vdd 0 PWL(0 0 10n {vdd})
VWB vdd vdd_wb 0

* enable through the control block's output impedance, 200 ps edge; held low by reset
* At tt, 27 C every node of the generator is within 0.2 mV of its parked level 10 ns after the
* ramp and within 1 uV 20 ns after it, as at the full bench's later edge.
VEN en_src 0 PWL(0 0 30n 0 30.2n {vdd})
REN en_src en 1k
XWELL en vnw vdd_wb 0 hs_wellbias

* precharge on and sense enable off through the kit buffers, as before the first read
VPRE pre_src 0 0
RPRE pre_src pre_in 30
XBPRE pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_8
VSAE sae_src 0 0
RSAE sae_src sae_in 30
XBSAE sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8

* select pair 0 throughout
RS0 vdd s0 1k
RS0N s0_n 0 1k
RS1 s1 0 1k
RS1N vdd s1_n 1k

* bitline capacitance, 250 fF each
CBL0_0 bl0_0 0 250f
CBLB0_0 blb0_0 0 250f
CBL1_0 bl1_0 0 250f
CBLB1_0 blb1_0 0 250f
CBL0_1 bl0_1 0 250f
CBLB0_1 blb0_1 0 250f
CBL1_1 bl1_1 0 250f
CBLB1_1 blb1_1 0 250f
CBL0_2 bl0_2 0 250f
CBLB0_2 blb0_2 0 250f
CBL1_2 bl1_2 0 250f
CBLB1_2 blb1_2 0 250f
CBL0_3 bl0_3 0 250f
CBLB0_3 blb0_3 0 250f
CBL1_3 bl1_3 0 250f
CBLB1_3 blb1_3 0 250f
CBL0_4 bl0_4 0 250f
CBLB0_4 blb0_4 0 250f
CBL1_4 bl1_4 0 250f
CBLB1_4 blb1_4 0 250f
CBL0_5 bl0_5 0 250f
CBLB0_5 blb0_5 0 250f
CBL1_5 bl1_5 0 250f
CBLB1_5 blb1_5 0 250f
CBL0_6 bl0_6 0 250f
CBLB0_6 blb0_6 0 250f
CBL1_6 bl1_6 0 250f
CBLB1_6 blb1_6 0 250f
CBL0_7 bl0_7 0 250f
CBLB0_7 blb0_7 0 250f
CBL1_7 bl1_7 0 250f
CBLB1_7 blb1_7 0 250f

* eight columns on one well
XCOL0 bl0_0 blb0_0 bl1_0 blb1_0 pre_n s0 s0_n s1 s1_n sae outp_0 outn_0 vnw vdd 0 hs_column
XCOL1 bl0_1 blb0_1 bl1_1 blb1_1 pre_n s0 s0_n s1 s1_n sae outp_1 outn_1 vnw vdd 0 hs_column
XCOL2 bl0_2 blb0_2 bl1_2 blb1_2 pre_n s0 s0_n s1 s1_n sae outp_2 outn_2 vnw vdd 0 hs_column
XCOL3 bl0_3 blb0_3 bl1_3 blb1_3 pre_n s0 s0_n s1 s1_n sae outp_3 outn_3 vnw vdd 0 hs_column
XCOL4 bl0_4 blb0_4 bl1_4 blb1_4 pre_n s0 s0_n s1 s1_n sae outp_4 outn_4 vnw vdd 0 hs_column
XCOL5 bl0_5 blb0_5 bl1_5 blb1_5 pre_n s0 s0_n s1 s1_n sae outp_5 outn_5 vnw vdd 0 hs_column
XCOL6 bl0_6 blb0_6 bl1_6 blb1_6 pre_n s0 s0_n s1 s1_n sae outp_6 outn_6 vnw vdd 0 hs_column
XCOL7 bl0_7 blb0_7 bl1_7 blb1_7 pre_n s0 s0_n s1 s1_n sae outp_7 outn_7 vnw vdd 0 hs_column

* SA outputs carry the output latch's input load
COUTP0 outp_0 0 5f
COUTN0 outn_0 0 5f
COUTP1 outp_1 0 5f
COUTN1 outn_1 0 5f
COUTP2 outp_2 0 5f
COUTN2 outn_2 0 5f
COUTP3 outp_3 0 5f
COUTN3 outn_3 0 5f
COUTP4 outp_4 0 5f
COUTN4 outn_4 0 5f
COUTP5 outp_5 0 5f
COUTN5 outn_5 0 5f
COUTP6 outp_6 0 5f
COUTN6 outn_6 0 5f
COUTP7 outp_7 0 5f
COUTN7 outn_7 0 5f

* run with the full bench's 50 ps step, which caps ngspice's time step
.save v(vdd) v(vnw) i(vwb)
.tran 50p 125n

.control
run
let vfb = v(vdd) - v(vnw)

* forward bias and current, settled
meas tran fbb_v avg vfb from=115n to=125n
meas tran i_fast avg i(vwb) from=115n to=125n
let i_fast_ua = i_fast * 1e6

* drift from the ten ns before, to show it settled
meas tran fbb_before avg vfb from=105n to=115n
let fbb_drift_mv = (fbb_v - fbb_before) * 1e3

* settle to the fast level from the EN edge, to within 10 mV
let err = abs(vfb - fbb_v)
meas tran t_fast when err=0.01 cross=last from=30n to=125n
let settle_fast_ns = (t_fast - 30n) * 1e9

echo "fbb_v = $&fbb_v"
echo "fbb_drift_mv = $&fbb_drift_mv"
echo "settle_fast_ns = $&settle_fast_ns"
echo "i_fast_ua = $&i_fast_ua"
.endc
