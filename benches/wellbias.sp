Well-bias generator: power-up, mode switches, reads, load and supply steps
* Power-up with EN low to 10 ns, EN rises at 150 ns, ten reads from 250 ns, EN falls at 400 ns,
* rises again at 550 ns, 2 uA of extra well current flows from 800 to 900 ns, and VDD steps by
* 100 mV from 1000 ns.

* supply steps that stay inside 1.62 to 1.98 V: down and back at 1000 ns, up and back at 1200 ns
.param step_down={vdd > 1.7 ? 0.1 : 0}
.param step_up={vdd < 1.9 ? 0.1 : 0}

* supply: 10 ns ramp and 1 ns steps, and the generator's own ammeter
* A 10 ns ramp leaves the tie less time than a slow one to pull the well up behind the supply.
VDD vdd 0 PWL(0 0 10n {vdd} 1000n {vdd} 1001n {vdd-step_down} 1100n {vdd-step_down} 1101n {vdd}
+ 1200n {vdd} 1201n {vdd+step_up} 1300n {vdd+step_up} 1301n {vdd})
VWB vdd vdd_wb 0

* enable through the control block's output impedance, 200 ps edges; its high level follows VDD
* EN is held low through the ramp by reset. Setting powerup_reset=0 raises EN with the supply, the
* power-up without reset, which is run outside CI (--at powerup_reset=0); with the VDD-referenced
* well decap its peak stays under the 0.40 V limit (doc/review.md, R3-3).
.param powerup_reset=1
VEN en_src 0 PWL(0 0 10n {vdd*(1-powerup_reset)} 150n {vdd*(1-powerup_reset)} 150.2n {vdd}
+ 400n {vdd} 400.2n 0 550n 0 550.2n {vdd} 1000n {vdd} 1001n {vdd-step_down} 1100n {vdd-step_down}
+ 1101n {vdd} 1200n {vdd} 1201n {vdd+step_up} 1300n {vdd+step_up} 1301n {vdd})
REN en_src en 1k
XWELL en vnw vdd_wb 0 hs_wellbias

* precharge and sense enable, ten 10 ns cycles through kit buffers
VPRE pre_src 0 PWL(
+ 0 0 251n 0 251.06n {vdd} 255.94n {vdd}
+ 256n 0 261n 0 261.06n {vdd} 265.94n {vdd}
+ 266n 0 271n 0 271.06n {vdd} 275.94n {vdd}
+ 276n 0 281n 0 281.06n {vdd} 285.94n {vdd}
+ 286n 0 291n 0 291.06n {vdd} 295.94n {vdd}
+ 296n 0 301n 0 301.06n {vdd} 305.94n {vdd}
+ 306n 0 311n 0 311.06n {vdd} 315.94n {vdd}
+ 316n 0 321n 0 321.06n {vdd} 325.94n {vdd}
+ 326n 0 331n 0 331.06n {vdd} 335.94n {vdd}
+ 336n 0 341n 0 341.06n {vdd} 345.94n {vdd}
+ 346n 0)
RPRE pre_src pre_in 30
XBPRE pre_in 0 0 vdd vdd pre_n sky130_fd_sc_hd__buf_8
VSAE sae_src 0 PWL(
+ 0 0 252.6n 0 252.66n {vdd} 255.94n {vdd}
+ 256n 0 262.6n 0 262.66n {vdd} 265.94n {vdd}
+ 266n 0 272.6n 0 272.66n {vdd} 275.94n {vdd}
+ 276n 0 282.6n 0 282.66n {vdd} 285.94n {vdd}
+ 286n 0 292.6n 0 292.66n {vdd} 295.94n {vdd}
+ 296n 0 302.6n 0 302.66n {vdd} 305.94n {vdd}
+ 306n 0 312.6n 0 312.66n {vdd} 315.94n {vdd}
+ 316n 0 322.6n 0 322.66n {vdd} 325.94n {vdd}
+ 326n 0 332.6n 0 332.66n {vdd} 335.94n {vdd}
+ 336n 0 342.6n 0 342.66n {vdd} 345.94n {vdd}
+ 346n 0)
RSAE sae_src sae_in 30
XBSAE sae_in 0 0 vdd vdd sae sky130_fd_sc_hd__buf_8

* select pair 0 throughout
RS0 vdd s0 1k
RS0N s0_n 0 1k
RS1 s1 0 1k
RS1N vdd s1_n 1k

* cell stand-ins: 17.5 uA for 1 ns gives 70 mV on BL0 of every column, so all eight SAs fire
.param icell=17.5u
ICELL0 bl0_0 0 PWL(
+ 0 0 251.4n 0 251.45n {icell} 252.4n {icell}
+ 252.45n 0 261.4n 0 261.45n {icell} 262.4n {icell}
+ 262.45n 0 271.4n 0 271.45n {icell} 272.4n {icell}
+ 272.45n 0 281.4n 0 281.45n {icell} 282.4n {icell}
+ 282.45n 0 291.4n 0 291.45n {icell} 292.4n {icell}
+ 292.45n 0 301.4n 0 301.45n {icell} 302.4n {icell}
+ 302.45n 0 311.4n 0 311.45n {icell} 312.4n {icell}
+ 312.45n 0 321.4n 0 321.45n {icell} 322.4n {icell}
+ 322.45n 0 331.4n 0 331.45n {icell} 332.4n {icell}
+ 332.45n 0 341.4n 0 341.45n {icell} 342.4n {icell}
+ 342.45n 0)
ICELL1 bl0_1 0 PWL(
+ 0 0 251.4n 0 251.45n {icell} 252.4n {icell}
+ 252.45n 0 261.4n 0 261.45n {icell} 262.4n {icell}
+ 262.45n 0 271.4n 0 271.45n {icell} 272.4n {icell}
+ 272.45n 0 281.4n 0 281.45n {icell} 282.4n {icell}
+ 282.45n 0 291.4n 0 291.45n {icell} 292.4n {icell}
+ 292.45n 0 301.4n 0 301.45n {icell} 302.4n {icell}
+ 302.45n 0 311.4n 0 311.45n {icell} 312.4n {icell}
+ 312.45n 0 321.4n 0 321.45n {icell} 322.4n {icell}
+ 322.45n 0 331.4n 0 331.45n {icell} 332.4n {icell}
+ 332.45n 0 341.4n 0 341.45n {icell} 342.4n {icell}
+ 342.45n 0)
ICELL2 bl0_2 0 PWL(
+ 0 0 251.4n 0 251.45n {icell} 252.4n {icell}
+ 252.45n 0 261.4n 0 261.45n {icell} 262.4n {icell}
+ 262.45n 0 271.4n 0 271.45n {icell} 272.4n {icell}
+ 272.45n 0 281.4n 0 281.45n {icell} 282.4n {icell}
+ 282.45n 0 291.4n 0 291.45n {icell} 292.4n {icell}
+ 292.45n 0 301.4n 0 301.45n {icell} 302.4n {icell}
+ 302.45n 0 311.4n 0 311.45n {icell} 312.4n {icell}
+ 312.45n 0 321.4n 0 321.45n {icell} 322.4n {icell}
+ 322.45n 0 331.4n 0 331.45n {icell} 332.4n {icell}
+ 332.45n 0 341.4n 0 341.45n {icell} 342.4n {icell}
+ 342.45n 0)
ICELL3 bl0_3 0 PWL(
+ 0 0 251.4n 0 251.45n {icell} 252.4n {icell}
+ 252.45n 0 261.4n 0 261.45n {icell} 262.4n {icell}
+ 262.45n 0 271.4n 0 271.45n {icell} 272.4n {icell}
+ 272.45n 0 281.4n 0 281.45n {icell} 282.4n {icell}
+ 282.45n 0 291.4n 0 291.45n {icell} 292.4n {icell}
+ 292.45n 0 301.4n 0 301.45n {icell} 302.4n {icell}
+ 302.45n 0 311.4n 0 311.45n {icell} 312.4n {icell}
+ 312.45n 0 321.4n 0 321.45n {icell} 322.4n {icell}
+ 322.45n 0 331.4n 0 331.45n {icell} 332.4n {icell}
+ 332.45n 0 341.4n 0 341.45n {icell} 342.4n {icell}
+ 342.45n 0)
ICELL4 bl0_4 0 PWL(
+ 0 0 251.4n 0 251.45n {icell} 252.4n {icell}
+ 252.45n 0 261.4n 0 261.45n {icell} 262.4n {icell}
+ 262.45n 0 271.4n 0 271.45n {icell} 272.4n {icell}
+ 272.45n 0 281.4n 0 281.45n {icell} 282.4n {icell}
+ 282.45n 0 291.4n 0 291.45n {icell} 292.4n {icell}
+ 292.45n 0 301.4n 0 301.45n {icell} 302.4n {icell}
+ 302.45n 0 311.4n 0 311.45n {icell} 312.4n {icell}
+ 312.45n 0 321.4n 0 321.45n {icell} 322.4n {icell}
+ 322.45n 0 331.4n 0 331.45n {icell} 332.4n {icell}
+ 332.45n 0 341.4n 0 341.45n {icell} 342.4n {icell}
+ 342.45n 0)
ICELL5 bl0_5 0 PWL(
+ 0 0 251.4n 0 251.45n {icell} 252.4n {icell}
+ 252.45n 0 261.4n 0 261.45n {icell} 262.4n {icell}
+ 262.45n 0 271.4n 0 271.45n {icell} 272.4n {icell}
+ 272.45n 0 281.4n 0 281.45n {icell} 282.4n {icell}
+ 282.45n 0 291.4n 0 291.45n {icell} 292.4n {icell}
+ 292.45n 0 301.4n 0 301.45n {icell} 302.4n {icell}
+ 302.45n 0 311.4n 0 311.45n {icell} 312.4n {icell}
+ 312.45n 0 321.4n 0 321.45n {icell} 322.4n {icell}
+ 322.45n 0 331.4n 0 331.45n {icell} 332.4n {icell}
+ 332.45n 0 341.4n 0 341.45n {icell} 342.4n {icell}
+ 342.45n 0)
ICELL6 bl0_6 0 PWL(
+ 0 0 251.4n 0 251.45n {icell} 252.4n {icell}
+ 252.45n 0 261.4n 0 261.45n {icell} 262.4n {icell}
+ 262.45n 0 271.4n 0 271.45n {icell} 272.4n {icell}
+ 272.45n 0 281.4n 0 281.45n {icell} 282.4n {icell}
+ 282.45n 0 291.4n 0 291.45n {icell} 292.4n {icell}
+ 292.45n 0 301.4n 0 301.45n {icell} 302.4n {icell}
+ 302.45n 0 311.4n 0 311.45n {icell} 312.4n {icell}
+ 312.45n 0 321.4n 0 321.45n {icell} 322.4n {icell}
+ 322.45n 0 331.4n 0 331.45n {icell} 332.4n {icell}
+ 332.45n 0 341.4n 0 341.45n {icell} 342.4n {icell}
+ 342.45n 0)
ICELL7 bl0_7 0 PWL(
+ 0 0 251.4n 0 251.45n {icell} 252.4n {icell}
+ 252.45n 0 261.4n 0 261.45n {icell} 262.4n {icell}
+ 262.45n 0 271.4n 0 271.45n {icell} 272.4n {icell}
+ 272.45n 0 281.4n 0 281.45n {icell} 282.4n {icell}
+ 282.45n 0 291.4n 0 291.45n {icell} 292.4n {icell}
+ 292.45n 0 301.4n 0 301.45n {icell} 302.4n {icell}
+ 302.45n 0 311.4n 0 311.45n {icell} 312.4n {icell}
+ 312.45n 0 321.4n 0 321.45n {icell} 322.4n {icell}
+ 322.45n 0 331.4n 0 331.45n {icell} 332.4n {icell}
+ 332.45n 0 341.4n 0 341.45n {icell} 342.4n {icell}
+ 342.45n 0)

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

* load step: 2 uA more well current, 1 ns edges
IWELL vdd vnw PWL(0 0 800n 0 801n 2u 900n 2u 901n 0)

.save v(vdd) v(vnw) v(en) i(vwb)
.tran 50p 1400n

.control
run
let vfb = v(vdd) - v(vnw)

* forward bias, peak and currents
meas tran fbb_v avg vfb from=235n to=245n
meas tran fbb_v2 avg vfb from=785n to=800n
meas tran fbb_peak_v max vfb from=0 to=1400n
meas tran peak_pu max vfb from=0 to=150n
meas tran peak_read max vfb from=250n to=360n
meas tran peak_switch max vfb from=360n to=800n
meas tran peak_step max vfb from=1000n to=1400n
meas tran min_step min vfb from=1000n to=1400n
meas tran i_fast avg i(vwb) from=235n to=245n
meas tran i_lp avg i(vwb) from=520n to=545n
let i_fast_ua = i_fast * 1e6
let lp_current_na = i_lp * 1e9

* settle to VDD after power-up and after the switch to low power; power-up counts from the end
* of the supply ramp (VDD final at 10 ns), as the switches count from their EN edge
* A well that never leaves its band has settled at once: the measure would find no crossing and
* void the run. Without reset the well is already at its fast level when EN rises at 150 ns.
let t_pu = 0
if peak_pu > 0.01
  meas tran t_pu when vfb=0.01 cross=last from=0 to=145n
end
let t_pu_ramp = max(t_pu - 10n, 0)
meas tran t_lp when vfb=0.01 cross=last from=400n to=545n

* settle to the fast level after both switches to fast mode
let err1 = abs(vfb - fbb_v)
meas tran dev1 max err1 from=150n to=245n
let t_fast1 = 150n
if dev1 > 0.01
  meas tran t_fast1 when err1=0.01 cross=last from=150n to=245n
end
let err2 = abs(vfb - fbb_v2)
meas tran t_fast2 when err2=0.01 cross=last from=550n to=800n
let settle_ns = max(max(t_pu_ramp, t_lp - 400n), max(t_fast1 - 150n, t_fast2 - 550n)) * 1e9

* least forward bias in fast mode once settled: reads, load step and supply steps, not the switches
let fast_settled = (time ge t_fast1) * (time le 400n) + (time ge t_fast2)
let vfb_fast = vfb + 10 * (1 - fast_settled)
meas tran fbb_min_v min vfb_fast from=150n to=1400n

* overshoot past the new level after the step on and after the step off
meas tran f_on avg vfb from=880n to=895n
meas tran ex_on min vfb from=800n to=895n
meas tran f_off avg vfb from=980n to=995n
meas tran ex_off max vfb from=900n to=995n
let over_on = 100 * (f_on - ex_on) / (fbb_v2 - f_on)
let over_off = 100 * (ex_off - f_off) / (f_off - f_on)
let overshoot_pct = max(over_on, over_off)

echo "fbb_v = $&fbb_v"
echo "fbb_peak_v = $&fbb_peak_v"
echo "fbb_min_v = $&fbb_min_v"
echo "settle_ns = $&settle_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "lp_current_na = $&lp_current_na"
echo "i_fast_ua = $&i_fast_ua"
echo "fbb_fast2_v = $&fbb_v2"
echo "peak_powerup_v = $&peak_pu"
echo "peak_read_v = $&peak_read"
echo "peak_switch_v = $&peak_switch"
echo "peak_step_v = $&peak_step"
echo "min_step_v = $&min_step"
let settle_powerup_ns = t_pu_ramp * 1e9
let settle_lp_ns = (t_lp - 400n) * 1e9
let settle_fast_ns = max(t_fast1 - 150n, t_fast2 - 550n) * 1e9
echo "settle_powerup_ns = $&settle_powerup_ns"
echo "settle_lp_ns = $&settle_lp_ns"
echo "settle_fast_ns = $&settle_fast_ns"
.endc
