# The SA's tail: 1/0.3 limited its own phase

Symptom: the sense amplifier's own phase (SAE to its first output at VDD/2) took 0.26 to 0.63 ns
over the corners on the extracted column with the 1/0.3 tail, half or more of the sense delay, and
the slowest sense delay was 0.99 ns (ss, 105 C), over the plan's 0.9 ns target. The SA's comment
said that a 2 um tail gave the same offset and cost 20 fJ; neither was measured on the drawn column.

Cause: a 1/0.3 tail starves the input pair. It integrates at a small overdrive, and the latch
waits for it.

Runs, on the extracted column (each candidate drawn in layout/hs_column.tcl and its schematic,
DRC, LVS and extraction of hs_column.toml passing for each; the area grows from 213.15 to
218.15 um2 with a 2 um tail). Commit 1b4ed95 with only the tail changed; the offset deck was still
the untrimmed one of that commit (its bitlines about 270 fF):
- offset: `signoff sim signoff/habsense.toml offset --corner tt --samples 50 -j 2` (default seed)
- energy: `signoff sim signoff/habsense.toml energy --corner tt -j 2`
- phase and delay: `signoff sim signoff/habsense.toml sense_lp sense_fast --corner tt,ss,ff,sf,fs
  --samples 0 -j 2`

| tail | offset sigma, 50 samples | energy a read | SA phase, low power | sense delay, low power | slowest |
|---|---|---|---|---|---|
| 1/0.3 | 7.10 mV | 795.4 fJ | 0.262 to 0.634 ns | 0.451 to 0.992 ns | ss, 105 C |
| 2/0.3 | 7.20 mV | 817.4 fJ | not run | not run | |
| 2/0.15 | 7.24 mV | 802.6 fJ | 0.130 to 0.290 ns | 0.313 to 0.627 ns | ss, 105 C |

The draws pair only where the extraction lists the devices in the same order: 2/0.3 and 2/0.15
do (correlation 1.000 over the 50 samples, the difference's sigma 0.16 mV); 1/0.3 does not
(correlation -0.23), since its shorter tail moves the extraction's device order, so 7.10 against
7.24 mV is two different draws, inside the 0.7 mV that a 50-sample sigma scatters by. On the
schematic (20 paired seeds, the design review's R5-6) the stronger tail lowered the offset from
7.86 to 6.48 mV; on the extracted column it does not show.

Fix: a 2/0.15 tail. It halves the SA's phase at every corner and brings the slowest sense delay to
0.63 ns, for 7.2 fJ a read. 2/0.3 costs three times that and is slower (0.180 against 0.127 ns on
the schematic, R5-6). The energy row is then over its limit (802.6 fJ) until the work outside
the SA wins it back (col-energy-margin.md).

Fast mode against low power with the tail (same runs): fast mode is faster by 2 to 4 ps with
1/0.3; with 2/0.15 by 0 to 1 ps, and at ff, 105 C slower by 0.2 ps (0.3474 against 0.3472 ns).
