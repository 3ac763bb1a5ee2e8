# The SA's tail: 1/0.3 limited its own phase, and a strong tail slowed fast mode

Symptom: the sense amplifier's own phase (SAE to its first output at VDD/2) took 0.26 to 0.63 ns
over the corners on the extracted column with the 1/0.3 tail, half or more of the sense delay, and
the slowest sense delay was 0.99 ns (ss, 105 C), over the plan's 0.9 ns target. The SA's comment
said that a 2 um tail gave the same offset and cost 20 fJ; neither was measured on the drawn column.

Cause: a 1/0.3 tail starves the input pair. It integrates at a small overdrive, and the latch
waits for it.

## First fix, dropped: 2/0.15

A 2/0.15 tail halved the SA's phase (0.130 to 0.290 ns) and brought the slowest sense delay to
0.627 ns for 7.2 fJ a read (802.6 fJ, tt). It was committed as the candidate (1b4ed95). The gain
table of fast mode over low power (regen bench, every corner at -40 and 105 C, 1, 5, 20 and 70 mV,
both DOUT edges) then showed fast mode slower than low power: -1.47 % at ff, 105 C, 1 mV, DOUT
falling, and slower at tt, 105 C too. The issue allows no change that makes fast mode slower.

Cause: with a strong tail the input pair pulls XN and XP down fast, and the decision is taken on
the falling output through the NMOS devices in series; the forward-biased PMOS pair only restores
the rising side. At 105 C the forward-biased well's junction and its extra PMOS current load the
falling node, and with the SA's integration this short that load is a larger part of it than the
PMOS pair's faster restore gives back. A weaker tail integrates longer, and the PMOS pair's gain
shows again.

## Runs

Eight tails, each drawn in layout/hs_column.tcl and its schematic on commit 1b4ed95 with only the
tail changed, one worktree a tail; DRC, LVS and extraction of hs_column.toml passing for each. The
offset deck was the trimmed one (bitlines at 250 fF, as later committed) for 1/0.3 and 1/0.25 and
the untrimmed one (about 270 fF) for 2/0.3 and 2/0.15 ("untrimmed" in the table).
- gain: `signoff sim signoff/habsense.toml regen --at temp=-40,105 --samples 0 -j 2`, every
  corner, then `python3 scripts/gain_table.py RUN`; the worst gain over every corner, temperature,
  differential and edge
- phase and delay: `signoff sim signoff/habsense.toml sense_lp --samples 0 -j 2`, every corner
- offset: `signoff sim signoff/habsense.toml offset --corner tt --samples 50 -j 2` (default seed)
- energy: `signoff sim signoff/habsense.toml energy --corner tt -j 2`
- every tail read 1 mV correctly at every corner (regen.correct_1mv = 1)

| tail | worst gain of fast mode | slowest sense delay, low power | SA phase, low power | offset, 50 samples | energy a read |
|---|---|---|---|---|---|
| 1/0.3 | +0.12 % | 0.992 ns | 0.262 to 0.634 ns | 7.08 mV (7.10 untrimmed) | 795.4 fJ |
| 1/0.25 | +0.06 % (ff, 105 C, 5 mV, rising) | 0.935 ns | 0.245 to 0.580 ns | 7.00 mV | 792.7 fJ |
| 1/0.2 | -0.08 % | 0.868 ns | not read | not run | not run |
| 1/0.15 | -0.30 % | 0.796 ns | not read | not run | not run |
| 1.5/0.3 | -0.21 % | not run | not read | not run | not run |
| 1.5/0.15 | -0.96 % | 0.679 ns | not read | not run | not run |
| 2/0.3 | -0.50 % | 0.746 ns | not read | 7.20 mV untrimmed | 817.4 fJ |
| 2/0.15 | -1.47 % (ff, 105 C, 1 mV, falling) | 0.627 ns | 0.130 to 0.290 ns | 7.24 mV untrimmed | 802.6 fJ |

The slowest sense delay is at ss, 105 C for every tail. The offset draws pair only where the
extraction lists the devices in the same order: 1/0.3 and 1/0.25 do (correlation 1.000 over the
50 samples), and so do 2/0.3 and 2/0.15; 1/x and 2/x do not (correlation -0.23), so 7.10 against
7.24 mV is two different draws, inside the 0.7 mV that a 50-sample sigma scatters by. On the
schematic (20 paired seeds, the design review's R5-6) 2/0.15 lowered the offset from 7.86 to
6.48 mV; on the extracted column the tail does not move it beyond 0.1 mV.

The run folders were in /tmp of the machine that ran them and are gone; the commands above, on
1b4ed95 with the tail changed, make them again.

## Fix

A 1/0.25 tail: the strongest of the eight that leaves fast mode no slower than low power at every
corner, temperature, differential and edge. Against 1/0.3 it shortens the SA's phase by 0.02 to
0.05 ns and the slowest sense delay by 57 ps, costs 2.7 fJ less a read and 0.08 mV less offset on
the same 50 draws. The larger speed of 2/0.15 is given up: its cost is fast mode slower than low
power, which the issue rules out.

With the 1/0.25 tail and the trimmed offset deck, 150 samples at tt on the extracted column gave
6.55 mV (`signoff sim signoff/habsense.toml offset --corner tt --samples 150 --out /tmp/me/off150`);
its first 50 samples gave 7.00 mV, the same as the 50-sample run, so the 150-sample row's first 50
are the locked row's draw. The SA's pairs were then resized for offset with the tail kept
(sa-offset-spend.md); the row fast_mode_not_slower now holds the tail's reason in CI.
