# Column energy per read, extracted: over the limit, then back under it

Row energy_per_read (max 800 fJ, tt, fast mode, 10 ns cycle), judged on the extracted column.

Symptom: the first extraction of the drawn column (symmetric layout, input pair four 4/0.15
fingers a side in two rows, a dummy at each end of each row tied wholly to TAIL) gave 869.1 fJ
(`signoff sim signoff/habsense.toml energy --corner tt --samples 0 -j 1`, run energy0). The
schematic with the same dummies gave 760.4 fJ.

Cause, read from the extracted netlist of that run:
- TAIL. Magic put 13.17 um2 of diffusion and 89 um of perimeter on the source of one dummy, on top
  of the half strips that it gave each finger; with the dummies' outer strips and gates on TAIL,
  the node that every read charges to about VDD less a threshold and then discharges carried about
  twice its schematic junction.
- Wiring, none of it in the schematic: about 6.7 fF on each of XN and XP (2.0 fF of it to TAIL,
  where the XN and XP spines run beside the TAIL strips), 6.6 fF on each SA output, 2.5 fF from TAIL
  to VSS.

| attempt | change (schematic and layout together) | energy_fj extracted |
|---|---|---|
| 0 | as drawn first | 869.1 |
| 1 | dummies off: gate and outer strip on VSS, only the shared inner strip on TAIL; TAIL bar on the three inner strips only | 819.8 |
| 2 | as 1, input fingers 3/0.15 instead of 4/0.15 (four a side, dummies 3/0.15) | 775.2 |
| 3 | as 2, mux PMOS 1.5/0.3 and NMOS latch pair 4/0.35, for the differential at the SA (col-mux-lag-extracted.md) | 792.8 (kept); 792.2 with the CSEL latch in hs_ctrl (CI of ec6a487) |

Runs: attempt 0 energy0, attempt 1 energyA, attempt 2 energyB, attempt 3 en (a worktree of e1c754e
with the sizes changed), all
`signoff sim signoff/habsense.toml energy --corner tt --samples 0 -j 1` on the extracted column
(DRC and LVS of each layout passed: `signoff run signoff/hs_column.toml --only drc,lvs`).

The narrower fingers cost offset: the kit's threshold mismatch grows as 1/sqrt(W L) for each
finger. The offset, sense delay and near-trip checks of the kept design are in
col-offset-sigma.md and the README's results table.
