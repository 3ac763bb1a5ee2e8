# Control logic from the flow: energy per read over the limit

Symptom: with ip/hs_ctrl.spice replaced by the netlist that the stock OpenROAD flow builds from
rtl/hs_ctrl.sv (scripts/flow.py, build/flow/hs_ctrl.spice: 28 kit cells), the energy bench gave
904.1 fJ per read and column at tt, against 792.2 fJ with the hand-placed control and the 800 fJ
limit (`signoff sim signoff/habsense.toml energy --corner tt --samples 0 -j 1`, on a worktree of
6367dc3 with that netlist copied in and the slice benches regenerated). The slice itself read
right at tt, ff and fs, with larger differentials at SAE (127.3 mV at tt against 110.2, 94.5 mV at
fs against 83.8) and 1.258 ns of read access at tt against 1.18; the delay line's bench gave
97.0 mV at fs against 85.5.

Cause (hs_ctrl alone in ngspice at tt, 10 ns clock, with the column loads of the sedelay bench, on
the same worktree): the control draws 1271 fJ a cycle against 684 fJ, about 73 fJ of the 112 fJ
rise per column (one eighth of the shared block). The flow built a clock tree for a block with one
latch and one flip-flop (six clkbuf_8 and a clkinv_2 that switch every cycle), put a buf_8 on every
port (11) and added two hold delay cells. Its edges are also later: PRE_N follows CLK by 299 ps
instead of 133 ps and SAE follows DLY by 292 ps instead of 233 ps, so the bitlines swing further
before SAE; that share of the rise was not measured.

Left open at first: ip/hs_ctrl.spice stayed the hand-placed kit cells (the same function as
rtl/hs_ctrl.sv), and signoff/pending kept a row for the flow's netlist. What was to be tried: no clock tree
for this block (the clock reaches two state cells and the PRE_N and SAE drivers), port buffers
sized to the loads rather than buf_8 throughout, and the hand-placed block's drive on PRE_N and SAE.

Fix (scripts/flow.py, flow/pre_cts.tcl): the flow's clock tree synthesis skips the CLK net
(set_cts_config -skip_nets in the stock flow's PRE_CTS_TCL hook), so CLK drives its two state
cells and the PRE_N and SAE drivers straight from the pin, as the macro's clock distribution
does for any leaf; only the outputs get port buffers (buf_8), and the inputs none, so no buffer
stands in front of CLK or DLY. The flow now builds 14 cells: the CSEL latch (dlxtp_1 with a
nand2 gate and an and2 on D for its reset), the MODE register (dfrtn_1), the PRE_N and SAE
buffers, an and2 for SAE, the select drivers and one hold delay cell on RST_N to the register's
reset, which does not switch in a read. Same bench and corner as above: 795.7 fJ against 792.2 fJ
with the hand-placed block (ctrl 97.0 fJ of it per column, `make read-plots`); setup slack
0.524 ns, hold 0.467 ns, no routing violation. ip/hs_ctrl.spice is now the flow's netlist, held
equal to the one each run builds by signoff's [[rebuilt]] entry.
