* Bitline write driver

.subckt hs_wrdrv WE D BL BLB VDD VSS
* decode the side to pull low
XDINV D VSS VSS VDD VDD DB sky130_fd_sc_hd__inv_1
XGOL WE DB VSS VSS VDD VDD GOL sky130_fd_sc_hd__and2_1
XGOR WE D VSS VSS VDD VDD GOR sky130_fd_sc_hd__and2_1

* pull-downs: 2 um against the 2 um precharge PMOS, already off, and 250 fF; 8x the access
* device so the bitline falls well below the cell's trip point at fs, hot
XPDL BL GOL VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
XPDR BLB GOR VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1
.ends hs_wrdrv
