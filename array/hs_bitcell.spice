* Six-transistor bitcell

.subckt hs_bitcell WL BL BLB VDD VSS

* Access devices, minimum logic width
* Drains share the bitline contact with the mirrored row, so half a contacted end each
XMAL BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=1
XMAR BLB WL QB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=1

* Pull-down pair, cell ratio 0.65/0.42 = 1.55 for read stability
XMDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.0943 pd=1.88 ps=0.94 m=1
XMDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.0943 pd=1.88 ps=0.94 m=1

* Pull-up pair, minimum width so the access device wins a write
XMUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=1
XMUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=1

.ends hs_bitcell
