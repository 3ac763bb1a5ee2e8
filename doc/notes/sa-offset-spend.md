# Offset from what the energy row leaves: the SA's pairs resized

Symptom: with the 1/0.25 tail and the work outside the SA (col-energy-margin.md) the energy bench
gave 764.46 fJ at tt, over the project's 760 fJ row, and nothing outside the SA was left to win
(the precharge pull-ups need their 2 um for the write restore). The offset met its 150-sample row
(6.55 mV, extracted) but not the 5 mV stretch, and the shares at the 1/0.25 tail put the NMOS
latch pair first (5.00 mV) and the input pair second (4.94 mV) of a 7.23 mV root sum.

Cause: the SA's pairs were sized at L 0.35 (latch) and 0.15 (input) before the tail was chosen.
The kit's mismatch falls with gate area and, for the nfet, with a factor (0.064/L + 0.992) that
favours length; the energy goes with the nodes that every read discharges (XN, XP, the tail node,
OUTP, OUTN: drains of the input pair and of the latch pair) and the input pair's channel.

Lever found on the way: the latch pair's share does not follow its own sigma(Vt). Longer latch
devices raised the offset and shorter ones left it equal, so the latch's length is energy to win,
not offset to buy; the input pair's length and the latch's width trade offset for energy; and a
weaker input pair or a wider latch makes fast mode slower than low power at ff, 105 C (row
fast_mode_not_slower, at least 0 %), which a narrower lvt PMOS pair gives back.

## Runs

Each candidate changed in ip/hs_senseamp.spice and layout/hs_column.tcl together on main (tail
1/0.25, commit 1955e87 and the delay line and drivers of col-energy-margin.md), one worktree a
candidate, `make layout`, then:
- offset, schematic, the same 50 draws for every candidate (default seed; the schematic lists the
  devices in one order, so the draws pair): `signoff sim signoff/habsense.toml offset --corner tt
  --schematic --samples 50 -j 2 --out /tmp/me/ofs_NAME`
- energy, extracted: `signoff sim signoff/habsense.toml energy --corner tt -j 1 --out /tmp/me/en_NAME`
- gain of fast mode, extracted, every corner at -40 and 105 C: `signoff sim
  signoff/habsense.toml regen --at temp=-40,105 --samples 0 -j 2 --out /tmp/me/regen_NAME`
  (gain_min_pct, the row fast_mode_not_slower; every candidate read 1 mV correctly everywhere)
- integration time, extracted, every corner: `signoff sim signoff/habsense.toml model -j 2 --out
  /tmp/me/model_NAME`

| attempt | latch pair | input fingers | lvt PMOS pair | offset, schematic, 50 paired | correlation with base | energy (tt) | least gain of fast mode | t_int fast fall | kept |
|---|---|---|---|---|---|---|---|---|---|
| base | 4/0.35 | 3/0.15 | 1/0.35 | 5.16 mV | - | 764.46 fJ | +0.061 % (ff, 105 C) | 0.409 to 0.495 ns | no: energy |
| 1 | 4/0.5 | 3/0.15 | 1/0.35 | 6.16 mV | 0.95 | 779.67 fJ | not run | not run | no: worse offset for more energy |
| 2 | 4/0.25 | 3/0.15 | 1/0.35 | 5.15 mV | 1.00 | 754.79 fJ | +0.047 % (ff, -40 C) | not run | a step |
| 3 | 5/0.25 | 3/0.15 | 1/0.35 | 5.08 mV | 0.99 | not run | not run | not run | no: 0.07 mV for a wider latch |
| 4 | 4/0.25 | 3/0.18 | 1/0.35 | 4.44 mV | 0.99 | not run | not run | not run | no |
| 5 | 4/0.25 | 3/0.2 | 1/0.35 | 4.12 mV | 0.99 | 765.63 fJ | +0.041 % | not run | no: energy |
| 6 | 4/0.25 | 3/0.25 | 1/0.35 | 3.61 mV | 0.99 | 782.05 fJ | not run | not run | no: energy |
| 7 | 4/0.25 | 2.5/0.25 | 1/0.35 | 3.91 mV | 0.99 | 755.84 fJ | -0.021 % (ff, 105 C) | 0.367 to 0.455 ns | no: fast mode slower |
| 8 | 3/0.25 | 3/0.2 | 1/0.35 | 4.28 mV | 0.99 | 750.39 fJ | -0.075 % (ff, 105 C) | not run | no: fast mode slower |
| 9 | 4/0.25 | 2.5/0.2 | 1/0.35 | 4.55 mV | 1.00 | 741.91 fJ | +0.010 % (ff, -40 C) | not run | no: no margin on the gain |
| 10 | 3/0.25 | 2.5/0.25 | 1/0.35 | 4.08 mV | 0.98 | 740.66 fJ | -0.141 % (ff, 105 C) | 0.356 to 0.442 ns | no: fast mode slower |
| 11 | 4/0.25 | 2.5/0.25 | 0.7/0.35 | 3.99 mV | 0.99 | 752.67 fJ | +0.046 % (ff, -40 C) | in CI (below) | yes |
| 12 | 4/0.25 | 2.5/0.2 | 0.7/0.35 | 4.62 mV | 1.00 | 738.72 fJ | +0.047 % (ff, -40 C) | not run | no: less offset bought |

Offsets on the extracted column, 150 samples (the row offset_sigma_150): base 6.55 mV (its first
50, the locked row's draw, 7.00 mV); attempt 5, 6.25 mV. The extracted draws pair only partly
between candidates (correlation 0.37 for base against attempt 5: the extraction lists the devices
in another order when a size changes), so the schematic's paired draws rank the candidates and the
extracted 150 judge the one kept. Attempt 11, 150 samples extracted (/tmp/me/off150_c1p): 5.23 mV;
its thirds 4.82 (the locked row's 50), 5.00 and 5.64 mV. Its layout then needed the fixes of
layout-shorter-sa-devices.md, which reorder the extraction's devices and so draw anew: 5.77 mV
over 150 (/tmp/me/off150_fin, thirds 4.85, 5.67 and 6.51 mV; correlation with the earlier draw
0.07) and 752.37 fJ (/tmp/me/en_fin), fast mode's least gain +0.044 % (/tmp/me/regen_fin).

## Fix

Attempt 11: input fingers 2.5/0.25, NMOS latch pair 4/0.25, lvt PMOS pair 0.7/0.35. It spends the
energy that the latch's length wins (and 3 fJ from the PMOS pair) on the input pair's length: the
offset falls by 23 % on the paired schematic draws and to 5.2 and 5.8 mV over two draws of 150
extracted samples, and the energy to 752.4 fJ, 7.6 fJ under the 760 fJ row. Attempt 12 keeps 21 fJ under the row for
0.6 mV more offset; the issue asks that what is left under 760 fJ be spent on the largest shares,
so 11 is kept.

The narrower PMOS pair is what lets the weaker input pair pass: it fights the outputs'
common-mode fall less, and fast mode's least gain goes from -0.021 % (attempt 7) to +0.046 %. That
gain is small at every size tried: at ff the forward bias buys fast mode almost nothing (design
review R5-2), and the row fast_mode_not_slower holds only that it is never the slower.

The 5 mV stretch row, on its 50 samples, reads 4.85 mV; over 150 samples the sigma is 5.77 mV, so
a fresh 50-sample draw misses the stretch more often than not. The row is met on its draw, so it
does not stand in signoff/pending; the README and the datasheet give the 150-sample figure.
