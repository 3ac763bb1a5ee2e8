# SA inputs lag the bitlines through the mux (extracted)

Symptom: with the column extracted (input fingers 3/0.15, mux PMOS 1/0.3, NMOS latch pair 3/0.35),
the slice's least differential at the SA inputs as SAE rises fell to 72.8 mV at fs, against 87.9 mV
on the schematic of af09c05 (limit 70 mV, slice_differential); at the crossing sf_hot (sf, 1.62 V,
105 C) it was 59.5 mV, and the delay line's own bench gave 65.1 mV there while the bitlines were
120.5 mV apart at the same instant (sedelay dv_mv against dv_bl_mv).

Cause: INP and INN follow the falling bitline through the mux PMOS into the input pair's gates and
the drawn wiring of the inputs, which the schematic did not have: about 3 fF to VDD, 3 fF to VSS and
2.1 fF between INP and INN (counted twice for a differential), plus coupling to TAIL, XN and XP. The
RC lags the bitline, most where the PMOS is slow and the delay line (which tracks the cell's NMOS)
is fast: sf, hot.

| design | mux PMOS | NMOS latch | offset sigma, tt | energy_fj, tt | sedelay dv_mv, fs | sedelay dv_mv, sf_hot | slice dv_min_mv, fs / sf_hot |
|---|---|---|---|---|---|---|---|
| start | 1/0.3 | 3/0.35 | 7.17 mV | 775.2 | 75.6 | 65.1 | 72.8 / 59.5 |
| attempt 1 | 2/0.3 | 3/0.35 | 8.61 mV (over 8) | 775.8 | 85.7 | not run | not run |
| attempt 2 | 1.5/0.3 | 3/0.35 | 8.20 mV (over 8) | 775.5 | not run | 77.3 | not run |
| attempt 3 | 2/0.3 | 4/0.35 | 7.99 mV | 793.1 | not run | 83.5 | not run |
| attempt 4, kept | 1.5/0.3 | 4/0.35 | 7.12 mV | 792.8 | not run | 77.2 | 77.6 / 62.8 |

Each design was drawn (layout/hs_column.tcl and the schematic together; DRC and LVS passed) and run
extracted: `signoff sim signoff/habsense.toml offset --corner tt --samples 50`, `... energy --corner
tt --samples 0`, `... sedelay --corner fs --samples 0` and `... slice --corner fs --samples 0`; the
sf_hot figures from `python3 scripts/crossings.py --bench sedelay --corner sf_hot` (and `--bench
slice`). A stronger mux PMOS pulls the inputs back after the tail's kickback, which raises the NMOS
latch pair's share of the offset (as 2/0.15 had done on the schematic); the 4 um latch pair buys it
back for 17 fJ a read. The kept design's worst sense delay is 0.99 ns (ss, 105 C, limit 1.2 ns).

The first read after a mux switch. In the slice, read 5 (row 1, pair 0, the weak cell,
right after reads of pair 1) sees 62.8 mV at SAE at sf_hot and 69.2 mV at ff (CI of 5384d62), under
the 70 mV of slice_differential, and counts as an error although DOUT is right; the same cell read
without a switch sees 87 mV (sf_hot) and 103 mV (ff). It looked like a low-power-mode shortfall,
since read 5 is also the first low-power read, but the slice deck of that CI run at ff, run again by
hand with extra measures and with MODE held at 1 throughout, gives the same 68.3 mV for read 5 with
VNW at 1.62 V: the mode plays no part. The bitlines are 125.7 mV apart at SAE in read 5 against
134.1 mV in read 1, and INP and INN both sit at VDD 0.1 ns before CLK rises, so the loss is at the
SA inputs after CLK rises. Cause: CSEL is registered on CLK rise, so S0, S0_N, S1 and S1_N switch
together with WL; the select edges couple through the mux devices' gate capacitance into INP and
INN (about 25 fF each), which must then recover through the mux PMOS while the cell discharges.
Fix: hs_ctrl takes CSEL in a latch open while CLK is low (sky130_fd_sc_hd__dlrtn_1) instead of
a flip-flop on CLK rise, so the selects switch when CSEL changes, early in CLK low, and INP and INN
settle with the precharge before WL rises. The slice's least differential is now 102.0 mV at ff
(was 69.2), 83.8 mV at fs (77.6) and 110.2 mV at tt (92.3), no errors
(`signoff sim signoff/habsense.toml slice --corner C --samples 0`, C = ff, fs, tt, on de35967), and
the crossing sf_hot reads with no error (`python3 scripts/crossings.py --bench slice --corner
sf_hot`). The delay line's bench, whose read also follows a mux switch, gives 85.5 mV at fs (was
82.7). CSEL must now change early in CLK low, as the port table says.
