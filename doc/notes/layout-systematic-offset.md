# Drawn column: systematic offset from the layout

## Symptom

The drawn column passed DRC, LVS and extraction, but the extracted column gave the sense amplifier a
nominal (no mismatch) offset of +1.66 mV at tt, 27 C, where the schematic gives about 0 mV; extracted,
+1.07 / +1.46 mV at ss (-40 / 105 C) and +2.25 / +2.25 mV at ff. Row regen_near_trip needs a 1 mV read
right at every corner, so the systematic part has to stay well under 1 mV.

## Cause

Capacitance asymmetries of 0.03 to 0.3 fF around XN, XP, OUTN and OUTP (each node about 6 fF; 1 % of it, by
estimate, is of the order of 1 mV). Extracted, before the fix:

- bitlines into the SA: pair 0 (BL0 at x = 0.5 um, BLB0 at 2.0 um) lies on the left half, over OUTN's
  metal3 exit; BLB0-OUTN 0.316 fF, BL0-OUTN 0.193 fF, against BLB0-OUTP 0.046, BL0-OUTP 0.008 fF;
  BLB0-XN 0.099 fF where XN's metal2 runs under BLB0;
- latch cross-couplings: OUTP's lines run on top of each latch, OUTN's below, so OUTP's NMOS line was
  crossed by the XN and XP wires leaving upwards (OUTP-XN 0.158 against OUTN-XP 0.129 fF) and had the
  VSS tap beside it, while OUTN's PMOS line had the VDD line beside it and OUTP's had OUTN's NMOS line;
- supplies up one edge each (VDD right, VSS left), and the tail's VSS strip beside XP only:
  VDD-XN 0.207 against VDD-XP 0.285 fF.

## Fix (layout/hs_column.tcl)

- A grounded metal3 sheet over the whole SA and input pair, under the metal4 bitlines, opened round
  the input crossovers and tied to the p taps on the axis; OUTN and OUTP leave on metal2 under it
  (ports now on metal2). Bitline to SA couplings fall to 0.02 fF or less.
- A second VDD line over the PMOS latch and a second VSS tap under the NMOS latch, each at the spacing
  of its mirror, so each latch's top line sees what its bottom line sees; the PMOS sources run up to the
  new VDD line and XN and XP get stubs down across OUTN's NMOS line, so both lines are crossed alike.
- VDD up both edges; a dummy VSS strip mirrors the tail's source strip.

The column grows by 0.99 um to 5.00 x 42.63 um. After: OUTN-XN 0.859 / OUTP-XP 0.864 fF,
OUTN-XP 0.153 / OUTP-XN 0.155 fF; totals OUTN 6.62 / OUTP 6.65 fF, XN 6.88 / XP 6.89 fF.

## Attempts (offset extracted, tt, 27 C)

| attempt | change | offset |
|---|---|---|
| 0 | as drawn | +1.66 mV |
| 1 | metal3 sheet, outputs on metal2, VDD up both edges | +2.44 mV |
| 2 | 1 + VDD line and VSS tap round the latches, XN/XP stubs, mirrored tail strip (kept) | -0.10 mV |

Attempt 1 removed the bitline coupling, which had apparently offset part of the latch asymmetry.

## Runs (extracted column)

From the project root, after `make layout` and `signoff run signoff/hs_column.toml --only drc,lvs,pex`
(DRC, LVS and extraction PASS; faults PASS with the rewritten tests/faults patch):

- `signoff sim signoff/habsense.toml offset --corner C --samples 0 -j 1 --out build/off` with
  `--at temp=-40` and `--at temp=105`: trip_mv -0.10 at tt (27, -40, 105 C), ss (-40, 105 C) and
  ff (-40, 105 C), that is under the search's 0.2 mV step everywhere.
- `signoff sim signoff/habsense.toml regen --corner C --samples 0 -j 1`, C = tt, ss, ff: regen_near_trip
  met (1 mV read right in both modes at -40 and 105 C).
- `signoff sim signoff/hs_column.toml column --corner C --samples 0 -j 1`, C = tt, ss, ff:
  column_correct_read met.

## Later

The input fingers went from 4/0.15 to 3/0.15 and the dummies' gates and outer strips to VSS
(col-energy-extracted.md); the mux PMOS to 1.5/0.3 and the NMOS latch pair to 4/0.35
(col-mux-lag-extracted.md). The column is 213.15 um2 at 5.00 um wide. The systematic offset was not
measured alone again; the mean trip point over the 50 mismatch samples is -0.91 mV against 7.12 mV
of sigma (CI of ec6a487), and the 1 mV read is right at every corner.
