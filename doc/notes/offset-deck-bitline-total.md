# The offset deck carried 280 fF a bitline

Symptom: the offset deck (scripts/offset.py) lumped 250 fF on each bitline on top of the extracted
column's own load, while the sense benches total 250 fF. Run outside the bench with the deck's new
calibration (20 fC out of each line in turn, less its drift; extracted column, tt, nominal,
/tmp/offset/oldload), the old deck's selected lines held 279.8 and 280.2 fF and its unselected
lines 256.5 and 256.2 fF.

Cause: the deck was written against the schematic column and was not trimmed when the benches
were (bench-bitline-total.md); it printed no cbl_ff, so nothing showed it.

Fix: the deck carries the sense benches' load: the other 240 rows' access devices (gate at VSS,
stored level at VDD on every line, so that they leak nothing into the differential) and the same
172 fF lump (tests/test_offset.py holds it equal to sense_lp, sense_fast and column), and measures
each line's capacitance after the search, from a known charge as the sense benches do. It prints
cbl_bl0_ff to cbl_blb1_ff and cbl_ff, the selected line farther from 250 fF. The rows sit last in
the deck, so the column keeps its mismatch draws.

`signoff sim signoff/habsense.toml offset --corner tt --samples 10 -j 2 --out /tmp/offset/trim10`:
cbl_bl0_ff 251.27 to 251.29, cbl_blb0_ff 251.65 to 251.67 (cbl_ff 251.65 to 251.67), unselected
lines 227.76 and 227.47 fF (no mux channel or SA input gates on them, as in the sense benches);
trip_mv sigma 7.13 mV. Every one of the ten trip points is the same as before the trim
(/tmp/offset/base10), to the bisection's 0.2 mV step: the trip hardly depends on the bitline load.
Over 50 samples (`--samples 50 --out /tmp/offset/trim50`) the sigma is 7.24 mV (mean -0.76 mV);
cbl_ff 251.65 to 251.68 fF. The calibration run adds about 17 % to the bench's time (30.6 s
against 26.1 s of wall time for ten samples on two cores).
