# SA inputs lag the bitlines through the mux (extracted)

Symptom: with the column extracted, the slice's least differential at the SA inputs as SAE rises
fell to 72.8 mV at fs (`signoff sim signoff/habsense.toml slice --corner fs --samples 0`, this
design), against 87.9 mV on the schematic of af09c05; limit 70 mV (slice_differential). The delay
line's own bench at fs gives 75.6 mV at the SA inputs, while the bitlines themselves are 105.5 mV
apart at the same instant (`signoff sim signoff/habsense.toml sedelay --corner fs --samples 0`,
dv_mv against dv_bl_mv).

Cause: INP and INN follow the falling bitline through the mux PMOS (1/0.3, about 10 kohm near the
top of the supply) into the input pair's gates and the drawn wiring of the inputs, which the
schematic did not have: about 3 fF to VDD, 3 fF to VSS and 2.1 fF between INP and INN (counted
twice for a differential), plus coupling to TAIL, XN and XP. The RC lags the bitline, so part of the
bitline differential has not reached the SA when it fires.

| attempt | change | sedelay dv_mv at fs | offset sigma (50 samples, tt) | energy_fj (tt) |
|---|---|---|---|---|
| kept | mux PMOS 1/0.3, input fingers 3/0.15 | 75.6 | 7.17 mV | 775.2 |
| 1 | mux PMOS 2/0.3 (layout and schematic; DRC and LVS passed) | 85.7 | 8.61 mV, over the 8 mV limit | 775.8 |

Runs: `signoff sim signoff/habsense.toml sedelay --corner fs --samples 0`, `... offset --corner tt
--samples 50` and `... energy --corner tt --samples 0`, each on the extracted column of its design.

Attempt 1 was dropped: a stronger mux PMOS pulls the inputs back after the tail's kickback, which
raises the NMOS latch pair's share of the offset (as 2/0.15 had done on the schematic, hs_colmux).
The kept design meets every row with thin margins at fs: slice 72.8 mV, sedelay 75.6 mV, and the
delay line's 3-sigma early edge at tt 74.0 mV (`... sedelay --corner tt --samples 50`, row
sedelay_differential_3sigma). The 3-sigma edge at fs is not a row and was not run. Untried: less
coupling between INP and INN in the layout (their metal3 crossovers and parallel metal2 tracks).
