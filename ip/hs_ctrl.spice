* Read-path control

.subckt hs_ctrl CLK RST_N CSEL MODE DLY PRE_N S0 S0_N S1 S1_N SAE FBB_EN VDD VSS
* take CSEL in a latch open while CLK is low and closed while it is high, so the mux switches
* during the precharge, when CSEL changes, and is still for the whole sense. Registered on the
* CLK rise that starts the read, the selects switched with WL; their edges kicked INP and INN
* (about 25 fF each) and the first read after a switch lost a third of its differential to the
* recovery through the mux PMOS (69 mV at SAE at ff; doc/notes/col-mux-lag-extracted.md)
XCSELLAT CSEL CLK RST_N VSS VSS VDD VDD CSEL_Q sky130_fd_sc_hd__dlrtn_1

* register MODE on CLK fall, so a mode change never lands inside a sense
XMODEREG CLK MODE RST_N VSS VSS VDD VDD MODE_Q sky130_fd_sc_hd__dfrtn_1

* hold the well tie on while reset is asserted; the generator only ever pulls VNW down from VDD
XFBBEN MODE_Q RST_N VSS VSS VDD VDD FBB_EN sky130_fd_sc_hd__and2_1

* pair select, one driver a net; each net carries 16 mux gates of eight columns and its wire
XS0 CSEL_Q VSS VSS VDD VDD S0 sky130_fd_sc_hd__inv_2
XS0N CSEL_Q VSS VSS VDD VDD S0_N sky130_fd_sc_hd__buf_2
XS1 CSEL_Q VSS VSS VDD VDD S1 sky130_fd_sc_hd__buf_2
XS1N CSEL_Q VSS VSS VDD VDD S1_N sky130_fd_sc_hd__inv_2

* precharge while CLK is low; 48 precharge gates of 5 um each need a large driver
XPRE CLK VSS VSS VDD VDD PRE_N sky130_fd_sc_hd__buf_8

* sense enable: the delay line's edge inside CLK high, buffered to eight SAs and the row gates
XSAEAND DLY CLK VSS VSS VDD VDD SAE_PRE sky130_fd_sc_hd__and2_2
XSAEBUF SAE_PRE VSS VSS VDD VDD SAE sky130_fd_sc_hd__buf_8
.ends hs_ctrl
