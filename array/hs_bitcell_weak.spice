* Weak six-transistor bitcell

* The Q side reads 0 onto BL at the 4.5-sigma low of the read current.
* The kit's nfet_01v8 threshold matching constant is 3.356 mV um over sqrt(W L), and its
* model card scales the threshold term, mismatch included, by a small-device factor
* (1 + 0.064/L)(1 + 0.25/W)(1 + 0.056/(W L)) to first order: 4.15 on the 0.42/0.15 access
* device and 3.0 on the 0.65/0.15 pull-down, so sigma(Vt) is 56 and 32 mV (61 and 35 mV
* seen over 40 fixed-seed samples at tt). Acting on every device of the cell, that mismatch
* gives a read-current sigma of 7.2 % of nominal at tt and 9.5 % at fs (40 samples, two
* cells each), so the 4.5-sigma low is 0.68 of nominal at tt and 0.57 at fs (42 uA).
* A series source is not allowed and the model takes no threshold shift per instance, so
* the read path gets longer channels sized at fs, the corner that sets the delay line:
* 0.58 of nominal there. Channel length scales all corners alike, so this cell is weaker
* than 4.5 sigma at tt, sf and ff (0.57, 0.57, 0.51 of nominal) and reaches only about
* 3.5 sigma at ss (0.67), where the differential has the most margin.

.subckt hs_bitcell_weak WL BL BLB VDD VSS

* Lengthen the read path of the Q side
XMAL BL WL Q VSS sky130_fd_pr__nfet_01v8 L=0.45 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=1
XMDL Q QB VSS VSS sky130_fd_pr__nfet_01v8 L=0.25 W=0.65 nf=1 ad=0.1885 as=0.0943 pd=1.88 ps=0.94 m=1

* Keep the QB side as in the normal cell
XMAR BLB WL QB VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.0609 as=0.1218 pd=0.71 ps=1.42 m=1
XMDR QB Q VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 ad=0.1885 as=0.0943 pd=1.88 ps=0.94 m=1

* Keep the pull-up pair
XMUL Q QB VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=1
XMUR QB Q VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.0609 pd=1.42 ps=0.71 m=1

.ends hs_bitcell_weak
