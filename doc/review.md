# Review table

Each finding of the plan's design reviews (doc/design_review.rst keeps the failing cases and the
fixes), with the bench, run or test that shows it, its figure and its status. The DR and R2 rows
are the first cut's record, from the schematic (CI af09c05), before the column was drawn; the R3
rows, the later findings and the run times at the end are from the drawn column, extracted.

Runs named below:
- **CI af09c05**: `.ci/run` on a clean clone of commit af09c05, 2026-12-25, which ran
  `signoff run signoff/habsense.toml` whole (every bench, every corner, 50 mismatch samples at tt);
  figures from its spec/table.md, spec/values.csv and each run's log.
- **drive af09c05**: `signoff sim signoff/habsense.toml drive --corner tt,ss,ff,sf,fs`, same sources (the
  drive bench is judged by no row, so `signoff run` does not run it).
- **CI 5384d62**: `.ci/run` on a clean clone of commit 5384d62, 2026-12-25: `signoff run` whole on
  signoff/habsense.toml (hs_column extracted) and signoff/hs_column.toml (DRC, LVS, extraction,
  column bench, faults); figures from its spec/table.md, spec/values.csv and each run's log.
- **CI 83a18a3**: the same on commit 83a18a3, the final one; both configurations SIGNOFF PASS.
- **CI 1ada7d7**: the same on commit 1ada7d7, which adds the model, the logic and the flow
  benches.
- **CI ec6a487**: the same on commit ec6a487, the final design of the drawn column (CSEL latch,
  generator and output latch drawn); signoff/habsense.toml SIGNOFF OPEN (only pending items),
  signoff/hs_column.toml SIGNOFF PASS.
- **CI 688ed5a**: the same on commit 688ed5a, where the slice and energy benches simulate the
  control logic as the OpenROAD flow builds it (ip/hs_ctrl.spice, the flow's netlist).
- **CI c407abe**: the same on commit c407abe, whose near-trip bench reads each differential with
  both DOUT edges; every figure but the near-trip rows equals CI 688ed5a's (values.csv compared).
- **CI 14f5d31**: `.ci/run` on a clean clone of commit 14f5d31 with an empty HOME, 2026-12-25:
  `signoff run` whole on signoff/habsense.toml, signoff/hs_column.toml and signoff/hs_columns8.toml,
  SIGNOFF PASS on all three with the locked limits compared, on an otherwise idle 8-core machine.
- **CI bc6cecc**: `.ci/run` on a clean clone of commit bc6cecc with an empty HOME, held to two
  cores with `taskset -c 0,1`, 2026-12-26: `signoff run` whole on the three configurations,
  SIGNOFF PASS on all three with the locked limits compared, in 58 min 46 s.
- **crossings 31bcb6d**, **crossings de35967**: `make crossings` (scripts/crossings.py) on those
  commits; the second is doc/crossings.md. It ran with the drawings of the generator and the output
  latch, the column bench and hs_column.toml still uncommitted, which none of its benches read.
- **sed-fs de35967**: `signoff sim signoff/habsense.toml sedelay --corner fs --samples 50` on
  commit de35967 (mismatch in the delay line and the cells together, as the tt row).
- **no-reset e1c754e**: `signoff sim signoff/habsense.toml wellbias --corner C --samples 0 --at
  powerup_reset=0`, C = tt, ss, ff, sf, fs, on commit e1c754e (the same generator; the column then
  had the 1/0.3 mux PMOS and 3/0.35 latch pair).

| id | finding (short) | shown by | figure | run | status |
|---|---|---|---|---|---|
| DR-1 | lumped rows leaked from both bitlines | hs_rows240 has storage terminals NL, NR; in sense_fast and sense_lp only the high bitline (BLB of column 0, NR = 0) faces stored zeros; `blb_fall_mv_per_ns` prints its fall in an idle window | BLB falls by 0.039 mV/ns at most (ff, 105 C); where it is least it rises instead, by up to 0.110 mV/ns (sf, -40 C), which is not leakage; that rise was not traced | CI af09c05 | met: the leakage is modelled on the right bitline; in this kit's models it is small, so dv at SAE moves by well under 1 mV with it (slice dv_min_mv: tt 111.1, ss 131.0, ff 98.6, sf 111.4, fs 87.9 mV) |
| DR-2 | lumped C ignored the drawn cells' parasitics | benches print the measured cbl_ff | sense 247.9 to 260.3 fF; slice 245.0 to 257.6 fF (250 fF +- 5 % is 237.5 to 262.5) | CI af09c05 | met at every corner |
| DR-3 | WL fell at a fixed time | hs_slice brings SAE out; the bench's row driver is the kit gate sky130_fd_sc_hd__and3b_4, WL = row select AND CLK AND NOT SAE; slice prints `wl_off_ns`, SAE 50 % rise to WL 50 % fall, worst read | tt 0.172, ss 0.298, ff 0.134, sf 0.248, fs 0.210 ns | CI af09c05 | met: WL follows SAE at every corner |
| DR-4 | no corner had slow NMOS hot | locked corners (fs hot, sf cold); sense and well rows at -40 and 105 C at every corner | every corner ran: see "What kind models does not check" | CI af09c05 | met for CI's corners; the crossings ss/105, fs/-40, sf/105, ff/-40/1.98 were not run (they are for before the corners close) |
| DR-5 | targets aimed at the wrong skew | one-transistor drive per corner, 1/0.15 devices fully on | idn / idp uA: tt 475.6 / 183.3, ss 353.7 / 103.1, ff 601.2 / 256.7, sf 452.5 / 102.4, fs 307.9 / 172.5: sf has the weakest PMOS, fs the weakest NMOS | drive af09c05 | met: the cell and differential are judged at fs, precharge and latch pair at sf |
| DR-6 | a sink-only follower cannot raise VNW at power-up | tie XMT holds VNW at VDD while EN = 0; wellbias powers up with EN low and prints fbb_peak_v over the whole run, and settle to VDD | fbb_peak_v worst 0.370 V (ff, 105 C); power-up settle 0.49 to 1.34 ns after the ramp ends | CI af09c05 | met |
| DR-7 | an unresolved read looked correct | sense and slice count a bit only if DOUT starts its SAE window at the old value and ends it at the new one; every read flips DOUT; an opening read of opposite data | slice errors 0 at every corner; sense correct 1 at every corner and in all 50 samples of each mode | CI af09c05 | met; the planted unresolved read that should fail them is not built yet (signoff/pending, fault/column_unresolved_read) |
| DR-8 | a weak cell gave about 60 mV at SAE unseen | hs_bitcell_weak read in the slice; every read's differential at SAE counts as an error under 70 mV (row slice_differential) | dv_min_mv tt 111.1, ss 131.0, ff 98.6, sf 111.4, fs 87.9 mV | CI af09c05 | met; at fs 87.9 mV, just above the plan's 85 mV target |
| DR-9 | reads after a mode switch never run | MODE registered on CLK fall; the slice switches fast to low power and back and reads at once | slice errors 0 at every corner; well settle after a switch to fast at most 45.1 ns (ss, 105 C) | CI af09c05 | met: the first read after a switch is correct; fast-mode speed after 5 cycles of 10 ns (datasheet) |
| DR-10 | EMA 1 in low power could outlast CLK high | the slice reads low power at EMA 0 and 1; rule t_WLT + 1.4 td + 1.8 ns within CLK high (hs_sedelay's comments) | slice errors 0 at every corner, EMA 1 included | CI af09c05 | met |
| DR-11 | the forward-bias band could not close over temperature | reference k |Vgs| of an lvt PMOS less the lvt follower's |Vgs| (hs_wellbias); fbb_v at -40, 27, 105 C at every corner | tt 0.305 / 0.321 / 0.331; ss 0.284 / 0.298 / 0.305; ff 0.331 / 0.349 / 0.358; sf 0.291 / 0.306 / 0.315; fs 0.290 / 0.305 / 0.305 V at -40 / 27 / 105 C | CI af09c05 | limit met everywhere; the plan's slope target (0 to -0.6 mV/K) is not: +0.18 mV/K at tt, and ff at 27 C sits 28 mV over tt against the plan's +-25 mV |
| DR-12 | the offset budget left out the latch pairs | budget pair by pair, from measured shares, in hs_senseamp's comments; offset bench, 50 samples at tt | sigma 4.44 mV (row 8 mV, stretch 5 mV), mean -0.34 mV | CI af09c05 | met, stretch met |
| DR-13 | eight SAs firing kicked VNW by 0.6 V | about 170 fF of MOS decap a column (hs_column XDECAP), 0.4 pF VNW-VDD coupling in hs_wellbias; wellbias fires all eight columns for ten reads | fbb_peak_v 0.370 V (ff, 105 C) | CI af09c05 | met |
| DR-14 | the slice took about 35 min a corner | the slice starts from the generator's operating point and runs ten cycles | slice 176 to 202 s a corner; CI wall time 7 min | CI af09c05 | met (run times below) |

## The second review

doc/design_review.rst keeps its three cases (R2-1 to R2-3) with their fixes:

| case | shown by | figure | run | status |
|---|---|---|---|---|
| R2-1, a delay line that fires early passes every row | slice counts each read with under 70 mV of the right sign at SAE as an error, and row slice_differential holds dv_min_mv to 70 mV | dv_min_mv tt 111.1, ss 131.0, ff 98.6, sf 111.4, fs 87.9 mV | CI af09c05 | met |
| R2-2, WL rises again when SAE falls | the slice's row driver is WL = row select AND CLK AND NOT SAE; row select and WLT fall early in CLK low (README, port table) | slice errors 0; wl_off_ns above | CI af09c05 | met |
| R2-3, nothing checked that the well reaches VDD and the generator turns off | wellbias settles power-up and low power to VDD; rows well_low_power_current (10 nA) and well_startup_target (the plan's 50 ns) | lp_current_na at most 0.029 nA (sf, 105 C); settle_ns at most 45.1 ns (ss, 105 C) | CI af09c05 | met |

## The review of the first cut (R3)

doc/design_review.rst keeps its ten cases with their fixes:

| case | shown by | figure | run | status |
|---|---|---|---|---|
| R3-1, the latch barely regenerated near its trip point at the cold slow corners | lvt PMOS latch pair; regen bench reads 1, 5, 20 and 70 mV in both modes, each with DOUT rising and falling, with the generator on the well; row regen_near_trip | a 1 mV read gives the right DOUT inside its SAE window at every corner, -40 and 105 C, both modes, both edges | CI c407abe | met; the curve is the datasheet's delay-against-differential plot |
| R3-2, a 100 mV supply step moved the forward bias out of its band | well decap in the SA's well with its gate on VDD (hs_column XDECAP) and the 0.4 pF VNW-VDD coupling; the wellbias bench steps VDD by 100 mV with 1 ns edges inside fbb_peak_v, and row well_forward_bias_low holds the lowest value to 0.25 V | highest 0.374 V (ff, 105 C); lowest 0.268 V (ss, -40 C) | CI ec6a487 | met |
| R3-3, RST_N released during a fast ramp took the forward bias to 0.82 to 0.93 V | the wellbias bench powers up in 10 ns with reset held (row well_forward_bias_peak); README and datasheet state that RST_N is low while VDD ramps; the same bench with powerup_reset=0 | with reset: inside the 0.374 V peak above. Without reset: peak 0.316 (fs) to 0.374 V (ff), worst at 105 C, every corner | CI ec6a487; no-reset e1c754e | met with reset; without reset also under 0.40 V now that the decap follows VDD, but only the power-up with reset is held in CI |
| R3-4, the delay line's own spread was left out of the slice | sedelay bench: weak cell right after a mux switch, rows sedelay_differential (every corner) and sedelay_differential_3sigma (50 samples at tt, mismatch in the delay line and cells together) | 85.3 mV worst (fs); mean less three sigma 98.3 mV over 50 samples at tt; at fs, 71.8 mV (not a row, before the flow's netlist) | CI 688ed5a; sed-fs de35967 | met; thin at the 3-sigma edge at fs |
| R3-5, the plan lagged the first cut | plan revised; datasheet plot of delay against differential in both modes | - | - | done |
| R3-6, SAE = DLY AND CLK is a clock gate to static timing | flow/hs_ctrl.sdc declares the gate an exception (set_false_path from DLY, with its reason), gives PRE_N 0.15 pF and SAE 0.1 pF; bench flow takes rtl/hs_ctrl.sv through the stock OpenROAD flow (sky130hd) at its slow and fast corners with a 5 % derate | setup slack 0.524 ns, hold slack 0.467 ns, 0 routing violations; no clock tree (flow/pre_cts.tcl: CLK clocks two state cells) | CI 688ed5a | met; the slice and energy benches simulate the flow's netlist, ip/hs_ctrl.spice, which `signoff run` rebuilds and compares |
| R3-7, energy margin | dummies off on VSS, input fingers 3/0.15, wire estimates only outside the drawn columns, energy bench on the extraction (doc/notes/col-energy-extracted.md) | 795.7 fJ, extracted, with the flow's netlist of the control logic (792.2 fJ with the earlier hand-written control netlist, CI ec6a487; 869.1 fJ at the first extraction) | CI 688ed5a | met, 4 fJ of margin: the 1.5/0.3 mux PMOS and 4/0.35 latch pair that keep the differential at the SA took 17 fJ; the datasheet splits it by block |
| R3-8, faults that a refit or a schematic patch cannot show | the layout fault patches layout/hs_column.tcl and fails LVS; the delay-line fault fails sedelay_differential; the unresolved read in hs_slice's wiring fails function_typical; the model's fault (SA tail drawn at L=0.6, layout script and schematic together) fails the project row model_integration_fast, a fitted parameter held to its budget, while the refitted model still agrees; the logic's fault (MODE on CLK rise) fails logic_bench | faults 4 of 4 (habsense), 1 of 1 (hs_column) | CI 688ed5a | met |
| R3-9, the offset bench's VNW source | offset, column, regen and wellbias benches take VNW from hs_wellbias (the offset command lists hs_column, hs_wellbias and hs_outlatch) | offset sigma 7.12 mV | CI ec6a487 | done |
| R3-10, pairs as drawn | input pair as eight 3/0.15 fingers (a cross-quad of two rows, AABB over BBAA, an off dummy at each row end), one instance a finger in hs_senseamp; budget in its comments | offset sigma 7.12 mV, mean -0.91 mV, trip points -22.2 to +14.7 mV (50 samples, tt, extracted) | CI ec6a487 | met (8 mV); the 5 mV stretch is missed |

Also asked by the issue that drew the column:
- hs_column passes DRC (KLayout and Magic), LVS and extraction: 5.00 x 42.63 um, 213.15 um2
  (CI ec6a487); the generator (2247.4 um2) and the output latch (35.8 um2) pass too.
- column_correct_read: signoff judges a row of kind analog only when every cell its bench loads is
  drawn. The generator and the output latch are now drawn too (layout/hs_wellbias.tcl,
  layout/hs_outlatch.tcl; DRC and LVS pass), and the column bench writes the other rows' access
  devices as kit devices instead of loading hs_rows240.
- Crossings: doc/crossings.md (crossings de35967), 78 of 78 met. An earlier table (crossings
  31bcb6d) had missed the slice's first read after a mux switch at sf, 105 C (F-7), since fixed.
- Forward bias under mismatch: row well_forward_bias_mismatch, 0.310 to 0.332 V over 50 samples at
  tt (CI ec6a487).

## The review of the drawn column (R4)

doc/design_review.rst keeps the cases of this review that concern the column as an array and CI's
budget; R4-1 to R4-3 (offset and energy margin, the gain of fast mode) stand in the next section
with F4-3 and R5-6. F4-1, F4-2 and F4-4 (the flash mode) are not built yet (signoff/pending: hs_flashcell, flash_reference, flash_sae_timer, flash_rows).

| case | shown by | figure | run | status |
|---|---|---|---|---|
| R4-4, eight columns did not abut, the latch did not fit under its column, dead bitline metal, the cross-quad called ABBA | signoff/hs_columns8.toml: DRC (KLayout and Magic) and LVS of eight columns and their latches abutted at 5.00 um; rows columns8_correct_read and columns8_sense_delay on the extracted array; fault columns8_vss_sheet_short_of_sides; extraction of the column's bitlines (doc/notes/layout-array-abutment.md) | DRC and LVS pass, hs_columns8 1928.2 um2 (40.00 x 48.21 um); on the array extracted, every read of all eight columns right at every corner, sense delay 0.598 (ff) to 0.999 ns (ss); the fault is caught by m3.3cd (14 places); bitline wiring 3.3 to 3.9 fF a line, from 8.8 to 11.1 | CI 14f5d31 | met. hs_outlatch is 5.00 x 5.575 um under its column; the comments in hs_senseamp and hs_column.tcl call the pair a cross-quad; the well decap's note and comment give the 4/5 device, which holds the well rows (0.374 V peak, 0.268 V least, 40.0 ns settling; schematic generator, extracted columns) |
| R4-5, the sense benches carried 270 fF a bitline | rows sense_fast_bitline and sense_lp_bitline (doc/notes/bench-bitline-total.md) | column extracted: 243.8 (sf, -40 C) to 256.4 fF (fs, 105 C); tt 249.6 / 250.3 fF at -40 / 105 C; column bench 244.1 to 256.6 fF, array bench 244.0 to 256.6 fF, slice 250.1 fF and delay-line bench 250.1 fF at tt | CI 14f5d31; slice and sedelay at tt by `signoff sim` on a5b680c | met. The offset bisection's deck (scripts/offset.py) still lumps 250 fF on each bitline with the column's own load on top; it was not trimmed, as its figure is a trip point, not a timing |
| F4-5, the planned work would pass CI's 120 minutes on a 2-core machine | the CPU time that `.ci/run` prints; each bench's CPU minutes below (`make run-times`); the well generator's mismatch row on its own short deck (benches/wellbias_mismatch.sp), which gives the full bench's fbb_v to seven digits on each sample compared | 117.7 CPU-minutes for the whole of CI (115.2 user, 2.5 system), against about 143 before; wellbias with its mismatch row 20.7 CPU-minutes, from about 49 | CI 14f5d31 | met for the work built so far: 82 CPU-minutes are left under 200 for the margin, flash and slice work |

## Margin on offset and energy (R4-1 to R4-3, F4-3, R5-2, R5-6)

Worked one at a time, as the plan's "Margin" asks: energy that costs no offset first (the delay
line, the control's drives; the precharge and the generator had no room), then the tail, then the
offset from what the energy row left. Runs: **CI bc6cecc** (below, the one whole CI of this work,
held to two cores); **sim** runs are `signoff sim` on the commits named in the notes, each in its
own folder (their commands are in the notes).

| case | shown by | figure | run | status |
|---|---|---|---|---|
| R4-3, energy sat at 795 of 800 fJ | row energy_margin (760 fJ, tt); the split below; doc/notes/col-energy-margin.md (attempts A to E and P0 to P8 outside the SA) and doc/notes/sa-offset-spend.md (attempts 1 to 12 inside it) | 752.37 fJ at tt, column extracted (energy_per_read and energy_margin); 764.46 fJ with everything outside the SA done and nothing left there: the precharge pull-ups need their 2 um for the write restore (6.2 mV left at ss, -40 C; 12.4 mV with 1.8 um for 2.9 fJ), the generator has no room in its rows (-5.6 fJ moved the peak forward bias to 0.3994 V of 0.40) | CI bc6cecc; sim runs in the notes | met: 7.6 fJ under 760 after three attempts outside the SA and twelve inside it |
| R4-3, the SA's share of its bitlines' differential | the slice prints sa_share_one_pct, sa_share_zero_pct and sa_share_min_pct at SAE | least of each slice's reads, column extracted: 75.2 % at tt, 76.2 % ss, 73.4 % ff, 66.7 % sf, 78.9 % fs | CI bc6cecc | shown; the rest is held on the mux's and the SA's input capacitance when SAE rises |
| R5-6, the tail set the SA's own phase; its size was chosen without runs on the drawn column | eight tails drawn and run on the extracted column (doc/notes/sa-tail-choice.md); the sense benches print sa_phase_ns beside delay_ns; rows fast_mode_not_slower, regen_near_trip, model_integration_fast; fault sa_tail_drawn_long | every tail stronger than 1/0.25 makes fast mode slower than low power at 105 C (2/0.15 -1.47 %, 1/0.2 -0.08 %); 1/0.25 kept (extracted column throughout): SA phase 0.211 to 0.528 ns over the corners at the final sizes (sense_lp) (0.262 to 0.634 ns with 1/0.3), slowest sense delay 0.878 ns, ss, 105 C (0.992 ns with 1/0.3); the model's integration time 0.366 to 0.453 ns against its 0.60 ns budget; the fault (tail at L 0.6) is caught | CI bc6cecc; the scan as sim runs on 1b4ed95 with the tail changed | met |
| R4-2 and R5-2, what fast mode buys, and that it is never slower | row fast_mode_not_slower (regen.gain_min_pct at least 0 %, every corner at -40 and 105 C); the datasheet's gain table (scripts/gain_table.py on the run) | least gain +0.044 % (ff, -40 C), column extracted; at 70 mV 0.04 to 0.21 %, at 1 mV 0.2 to 2.3 % (the datasheet's table); split by stage (the bench's phase_*_ns and latch_*_ns, CI e2e1d02), the SA's phase is the same in both modes to within 6 ps and the gain is in the output latch's share | CI bc6cecc | met, with no margin to speak of: the forward bias buys fast mode a fraction of a percent, and the 0.7/0.35 lvt PMOS pair is what keeps the gain above zero with the longer input pair (sa-offset-spend.md) |
| R4-1, the offset held on its own draw only | row offset_sigma_150 (150 samples, 7.0 mV); the offset deck's bitlines total 250 fF (cbl_ff); each pair's share measured again at the new sizes (scripts/offset_shares.py) and written beside the devices | 5.77 mV over 150 samples (mean -0.30 mV), column extracted, whose first 50 are the locked row's draw: signoff runs the 150 samples once and judges the 50-sample rows (offset_sigma, offset_sigma_stretch) on samples 1 to 50, 4.85 mV (mean -1.46 mV); shares: NMOS latch pair 4.13 mV, input pair 3.60, mux PMOS 1.59, the rest under 0.2 each, root sum 5.72 mV (schematic column) | CI bc6cecc; shares sim on b09d84b's sizes | met; the 5 mV stretch row holds on its 50 samples (met, so not in signoff/pending) but not over 150 |
| F5-3, 150 offset samples cost more CPU than first priced | `make run-times` on the CI runs (the run-time tables below) | offset bench 14.2 CPU-minutes for 150 samples, 5.1 to 9.5 s a sample (CI bc6cecc); the whole CI held to two cores 56 min 30 s (CI f9443d5), and 80 min 2 s on a machine whose runs were about 1.4 times slower (CI 80e6373) | CI bc6cecc, CI f9443d5, CI 80e6373 | met: inside the 90 minutes |
| F4-3, the mux PMOS's width is an offset cost | the share table in hs_senseamp's comments | the mux PMOS (1.5/0.3) is the third share, 1.59 mV (schematic column); it stays as it is | sim on b09d84b's sizes | met: targets 760 fJ and 7.0 mV met one at a time |

Energy by block at tt, fast mode, per read and column (fJ). The design: `make read-plots
RUN="CI bc6cecc"` on the cells of CI bc6cecc (one ammeter a block in a copy of the slice; its total
equals the bench's). The finer split of the column and the control, from plain ngspice runs of the
energy deck with more ammeters, was run at the 764.46 fJ design before the SA's pairs were resized
(doc/notes/col-energy-margin.md) and not again:

| block | tail 2/0.15, before the work (sim, col-energy-margin.md) | tail 1/0.25, the work outside the SA done (sim) | the design (CI bc6cecc) |
|---|---|---|---|
| sense column | 597.3 | 577.4 (bitline restore 317.5, SA reset of XN, XP, OUTP, OUTN 235.3, PMOS latch pair 24.6) | 565.4 |
| control logic, one eighth | 98.7 | 82.5 (PRE_N buffer 45.9, SAE and2 and buffer 31.6, the rest 5.0) | 82.5 |
| output latch | 49.1 | 48.8 | 48.8 |
| well-bias generator, one eighth | 42.3 | 42.4 | 42.4 |
| delay line, one eighth | 15.2 | 13.3 | 13.4 |
| per read and column | 802.5 | 764.5 | 752.4 |

## The array review's other cases (R5-1, F5-1, F5-2, R5-3, R5-4, R5-5, R5-7)

Cases of the array's review that the margin work did not take. Each open one stands in
signoff/pending under its own key.

| case | shown by | figure | run | status |
|---|---|---|---|---|
| R5-1 and F5-1, the output latch takes up to half of the sense delay; a faster latch must keep each SA output on reset-every-cycle gates | the near-trip bench's latch_*_ns (the datasheet's delay by stage) | the latch's share up to 0.416 ns at 70 mV and 0.515 ns at 1 mV (ss, -40 C, DOUT rising, low power), against the plan's 0.15 ns | CI e2e1d02 | open: the latch is not redesigned, and neither the share row nor the held-state trip check is built (pending latch_share) |
| F5-2, a p-well bias from the present reference follows the supply | not built | - | - | open, the plan's later piece (pending pwell_generator) |
| R5-3, CI's budget is its wall time held to two cores | `taskset -c 0,1 .ci/run` on a clean clone, each bench's CPU minutes (run times below) | 56 min 30 s (CI f9443d5); 80 min 2 s on a machine whose runs were about 1.4 times slower (CI 80e6373) | CI f9443d5, CI 80e6373 | met: inside 90 minutes |
| R5-4, the crossing corners are from commit de35967 | doc/crossings.md | 78 of 78 met on de35967 | crossings de35967 | open: not run again for the array, the trimmed bitlines, the flow's netlist or the resized SA (pending crossings_rerun) |
| R5-5, an ABBA branch that no finger size takes in layout/hs_column.tcl | reading the script | the branch is still there | - | open (pending hs_column_abba_branch) |
| R5-7, the drawn generator is larger than the array it serves | the datasheet's areas | hs_wellbias 2247.4 um2 against hs_columns8 1876.2 um2 | CI 80e6373 | open: the resistor string is not folded (pending wellbias_layout_fold) |

## Findings from the runs

Found by simulation after the review; the plan itself (its architecture and budgets) is not the
project's to change, so each stands here with what it needs.

| finding | shown by | figure | run | status |
|---|---|---|---|---|
| F-1, the forward-biased PMOS pair barely speeds the read: in this NMOS-input StrongARM the falling output decides, through NMOS devices, and the pair turns on only near VDD/2, where the output latch takes over | sense_fast against sense_lp; a delay split and eleven pair sizes run outside the benches (doc/notes/sa-fbb-benefit.md) | fast mode 0.433 against 0.435 ns at tt (0.6 % quicker), 0.647 against 0.651 ns at ss, 105 C (0.6 %); no pair size gave more than 1 % | CI af09c05; the note's plain ngspice runs | open: every locked row is met in both modes, but the plan's premise does not hold here. A 10 % gain needs a plan change: bias on the NMOS latch pair (the sense amplifier thesis, section 4.2, biases its pull-down NMOS), or a topology whose regenerating devices sit in the biased well. The output latch's PMOS in VNW gave about 4 % by hand |
| F-2, the output latch's load on OUTP and OUTN depended on its held bit (NAND latch), a history-dependent offset of +-4.8 mV | offset bisection with Q = 0 and Q = 1 held (doc/notes/sa-outlatch-held-state.md) | now within the 0.2 mV step | sim offset, tt | fixed: input inverters and a NOR latch |
| F-3, the SA resized for offset raised the energy per read to 846 fJ | energy bench, per-block split from plain ngspice runs (doc/notes/col-energy-over.md) | 750.1 fJ | CI af09c05 | fixed by resizing; the bitline restore (about 333 fJ) is the largest term left |
| F-4, the well settled in 84.5 ns at sf, -40 C, over the plan's 50 ns; the power-up figure had counted the bench's 50 ns supply ramp | wellbias (doc/notes/well-settle-slow.md, well-powerup-settle-measure.md) | settle_ns at most 45.1 ns (ss, 105 C) | CI af09c05 | fixed; row well_startup_target holds the 50 ns |
| F-5, the plan's forward-bias slope and spread targets are missed while the limit holds | wellbias at -40, 27, 105 C | +0.18 mV/K at tt; ff 28 mV over tt at 27 C | CI af09c05 | open against the plan's targets only (DR-11) |
| F-6, the drawn column's wiring pushed the energy per read over the limit (869 fJ) | energy bench on the extraction (doc/notes/col-energy-extracted.md) | 792.2 fJ after three changes | CI ec6a487 | fixed |
| F-7, the SA inputs lag the bitlines through the mux, and the first read after a mux switch sees 69.2 mV at SAE at ff (62.8 mV at sf, 105 C) | slice with extra measures run as plain ngspice decks, MODE held at 1 (doc/notes/col-mux-lag-extracted.md) | bitlines 125.7 mV apart, SA inputs 68.3 mV; the same read without a switch 103 mV | CI 5384d62; crossings 31bcb6d | fixed in de35967: hs_ctrl takes CSEL in a latch open in CLK low, so the selects switch during the precharge; slice least differential 102.0 mV at ff, 83.8 mV at fs, no errors (CI ec6a487) |
| F-8, the drawn column adds its own bitline wiring and devices to the 250 fF of the rows | cbl_ff printed by the benches | 239.9 to 276.8 fF over every bench and corner | CI ec6a487 | fixed (R4-5): each bench's lumped capacitance is trimmed so that the line totals 250 fF with the extracted column; sense benches 243.8 to 256.4 fF (CI 14f5d31) |

## What kind "models" does not check

signoff's kind "models" judges each row's figure as printed. It does not check the three things
below, so they are shown here.

- **Every corner ran.** spec/values.csv of CI bc6cecc holds 455 figures: tt 258, ss 50, ff 49, sf 50, fs 48. Every row
  with a bench ran at all five corners (sense and well rows also at their temperatures), except
  energy_per_read, function_typical (tt by the specification) and the mismatch rows (50 samples at tt).
  The model bench ran at all five corners; the logic and flow benches have no process corner
  (the flow times its own slow and fast corners). The crossing corners ran outside CI
  (doc/crossings.md).
- **ip/ holds only kit devices and kit cells.** `grep -hE '^\s*[A-Za-z]' ip/*.spice` less .subckt,
  .ends, .param and .include lines gives 9 C lines and 144 X lines; the X lines name only the
  project's own blocks and sky130_fd_pr__nfet_01v8, pfet_01v8, pfet_01v8_lvt, res_high_po and
  sky130_fd_sc_hd cells (and2_1, buf_4, dfrtn_1, dlxtp_1, dlygate4sd3_1, inv_4, nand2_1: the flow's
  netlist of hs_ctrl). The C lines are the nine estimated wire loads in hs_slice, marked as such.
  No V, I, E, F, G, H, B, S or W element stands in ip/. Run on commit bc6cecc.
- **Each script's figure comes from a simulation.** scripts/offset.py runs ngspice in pipe mode on
  $SIGNOFF_HEADER and $SIGNOFF_NETLIST, keeps one mismatch draw through the search (alterparam and
  reset), and logs every decision with OUTP and OUTN in command.log (each of the 150 CI samples has its
  bisection there); it exits non-zero with no figure when ngspice fails, stops or prints nothing
  (tests/test_offset.py, with a stand-in simulator in tests/cases/). scripts/slice_report.py and
  scripts/plots.py only read a run's log or values.csv, and fail on a missing or garbled figure
  (tests/test_slice_report.py, tests/test_plots.py).

## Run times

One thread a run (ngspice's own "Total elapsed time", or the run folder's file times for the offset
and wellbias commands), from CI af09c05 unless named:

| bench | runs in CI | time a run | CPU in all |
|---|---|---|---|
| slice | 5 corners | 176 to 202 s | 947 s |
| energy | tt | 82 s | 82 s |
| sense_fast | 15 corner and temperature points, 50 samples | 10 to 15 s | 748 s |
| sense_lp | the same | 9 to 20 s | 739 s |
| wellbias | 5 corners x 3 temperatures | up to 28 s | 396 s |
| offset | 50 samples, one bisection each | up to 4 s | 151 s |
| drive (drive af09c05) | 5 corners | 1.3 s for all five | - |

CI wall time (the whole of `.ci/run`, installs and pytest included): 7 min on 8 cores.

With the column extracted (CI ec6a487, ngspice's "Total elapsed time" of each run):

| bench | time a run |
|---|---|
| slice | 246 to 278 s a corner |
| energy | 106 s |
| sense_fast | 8.4 to 17.8 s |
| sense_lp | 8.1 to 22.3 s |
| sedelay | 5.0 to 9.3 s |
| regen | 3.8 to 4.3 s |
| column (hs_column.toml) | 8.9 to 9.3 s |
| wellbias, offset | not read off (their logs print no elapsed time) |

The spec check of signoff/habsense.toml took 840 s and its faults 198 s; signoff/hs_column.toml's
spec check 10 s. CI's wall time was 17 min on 8 cores, inside its 30 minutes.

CI 1ada7d7 adds the model bench (four transistor runs of 16 to 18 s each a corner, then Icarus),
the logic bench (about 1 s) and the flow bench (about 1 min): the spec check took 1492 s, the faults
205 s, and CI's wall time was 28 min on 8 cores, inside its 30 minutes but close to them.

Every bench in CI 83a18a3, the final commit (span of each run folder's file times, one thread a
run, except the column, whose ngspice prints its own):

| bench | runs in CI | time a run |
|---|---|---|
| slice | 5 corners | 225 to 246 s |
| energy | tt | 89 s |
| sense_fast | 65 (corners and temperatures, 50 samples at tt) | 9.9 to 24.2 s |
| sense_lp | 65 | 11.3 to 23.0 s |
| sedelay | 55 (5 corners, 50 samples at tt) | 4.6 to 9.8 s |
| regen | 10 | 3.7 to 5.7 s |
| wellbias | 65 | 36.8 to 57.2 s |
| offset | 50 samples | 3.3 to 4.7 s |
| model | 5 corners | 47.7 to 57.9 s |
| logic | 1 | under 1 s |
| flow | 1 | 54 s |
| column (hs_column.toml) | 5 corners | 9.6 to 11.4 s (ngspice's own) |

The spec check of signoff/habsense.toml took 920 s, its faults 175 s; CI's wall time was 18 min on
8 cores.

CI 688ed5a, with the flow's netlist of the control logic in the slice and energy benches: the spec
check of signoff/habsense.toml took 1098 s, its faults 273 s, and CI's wall time was 24 min on
8 cores; both configurations SIGNOFF PASS. CI c407abe: spec check 1026 s, faults 201 s, wall time
21 min, SIGNOFF PASS on both with the locked limits compared.

Every bench in CI 4b6be42 (`.ci/run` on a clean clone of commit 4b6be42 under /tmp, where there is
no lock to compare; SIGNOFF PASS on both configurations, spec check 1124 s, faults 226 s, wall time
23 min on 8 cores, while a model bench at tt and the read plots ran beside it, one thread each).
ngspice's own elapsed time where its log prints one, else the span of the run folder's file times;
one thread a run:

| bench | runs in CI | time a run |
|---|---|---|
| slice | 5 corners | 303 to 330 s (ngspice's own) |
| energy | tt | 129 s (ngspice's own) |
| sense_fast | 65 (corners and temperatures, 50 samples at tt) | 10.1 to 25.0 s (ngspice's own) |
| sense_lp | 65 | 9.7 to 28.2 s (ngspice's own) |
| sedelay | 55 (5 corners, 50 samples at tt) | 7.2 to 16.0 s (ngspice's own) |
| regen | 10 (both DOUT edges at each differential since c407abe) | 8.3 to 10.1 s (ngspice's own) |
| wellbias | 65 | 43.1 to 63.4 s |
| offset | 50 samples | 3.1 to 5.0 s |
| model | 5 corners | 59.1 to 67.2 s |
| logic | 1 | 0.5 s |
| flow | 1 | 59 s (plus one run of `make flow` before `signoff run`, which the rebuilt check needs) |
| column (hs_column.toml) | 5 corners | 12.0 to 13.1 s (ngspice's own) |

The slice and energy runs are longer than in CI 83a18a3 (225 to 246 s, 89 s): the control logic
is now the flow's 14 kit cells with their buf_8 outputs rather than the earlier hand-written netlist's cells, and
the runs shared the machine as said above; the two were not separated.

Every bench in CI 14f5d31, from `make run-times` on that run's folders: ngspice's own elapsed
time where its log prints one, else the span of the run folder's file times (offset, wellbias,
wellbias_mismatch, logic, flow). One thread a run, on an otherwise idle 8-core machine; a run's
time is its CPU time to within the few percent that waiting on the disk adds.

| bench | configuration | runs in CI | time a run | CPU minutes |
|---|---|---|---|---|
| slice | habsense | 5 corners | 259.1 to 308.9 s | 24.2 |
| sense_fast | habsense | 65 (corners and temperatures, 50 samples at tt) | 11.9 to 21.9 s | 16.0 |
| wellbias | habsense | 15 (corners and temperatures) | 56.6 to 68.4 s | 15.5 |
| sense_lp | habsense | 65 | 11.7 to 20.8 s | 14.7 |
| sedelay | habsense | 55 (5 corners, 50 samples at tt) | 8.6 to 12.7 s | 9.4 |
| model | habsense | 5 corners | 67.2 to 77.8 s | 6.2 |
| wellbias_mismatch | habsense | 50 samples at tt | 5.4 to 8.3 s | 5.2 |
| offset | habsense | 50 samples at tt | 4.6 to 6.9 s | 4.3 |
| columns8 | hs_columns8 | 5 corners | 44.7 to 50.8 s | 3.9 |
| energy | habsense | tt | 117.3 s | 2.0 |
| regen | habsense | 10 (corners and temperatures) | 9.5 to 11.2 s | 1.7 |
| flow | habsense | 1 | 57.9 s (and one more run of `make flow` before `signoff run`) | 1.0 |
| column | hs_column | 5 corners | 12.3 to 12.6 s | 1.0 |
| logic | habsense | 1 | 0.2 s | 0.0 |
| faults: column_unresolved_read (slice), sa_tail_drawn_long (model), sedelay_starving_too_wide (sedelay), ctrl_mode_on_clk_rise (logic) | habsense | 1, 5, 5, 1 | - | 3.8, 5.7, 0.9, 0.0 |

The benches add up to 115.4 CPU-minutes, faults included; DRC, LVS and extraction of the drawn
cells take under 20 s of wall time a configuration. The whole of `.ci/run` took 117.7 CPU-minutes
(115.2 user, 2.5 system: bash's `times` at its end, which counts everything it ran) and 19 minutes
of wall time on 8 cores. **CI 7900183 on 2 cores**, `.ci/run` on a clean clone of commit 7900183
(the documents of CI 14f5d31 added, the same benches and layouts) held to two cores with
`taskset -c 0,1` on the otherwise idle machine, took 54 minutes of wall time and 104.4
CPU-minutes (102.3 user, 2.1 system), inside CI's 120 minutes; SIGNOFF PASS on all three
configurations, and every figure of spec/values.csv equal to CI 14f5d31's. Its runs were quicker
than on 8 busy cores (slice 188.3 to 234.0 s a corner), so the CPU minutes above are the upper
figures. The well bench's mismatch row took about 49 CPU-minutes of the 143 before it moved to its
short deck.

**CI bc6cecc on 2 cores** (the margin work, issue "Margin on offset and energy"): `.ci/run` on a
clean clone of commit bc6cecc with an empty HOME, held to two cores with `taskset -c 0,1`, the
other six cores of the machine idle but for short single runs of this work pinned away from the
two: **58 min 46 s of wall time** (`/usr/bin/time`; `.ci/run` printed 58 min), 111.5 CPU-minutes
(109.2 user, 2.3 system, bash's `times`), SIGNOFF PASS on all three configurations with the
locked limits compared; exit 0, under the 90 minutes that CI is held to. Each bench from `make
run-times` on that run's folders (ngspice's own elapsed time, or the run folder's file times for
the commands):

| bench | configuration | runs in CI | time a run | CPU minutes |
|---|---|---|---|---|
| slice | habsense | 5 corners | 174.7 to 203.2 s | 15.7 |
| sense_lp | habsense | 65 (corners and temperatures, 50 samples at tt) | 11.5 to 17.6 s | 14.8 |
| wellbias | habsense | 15 (corners and temperatures) | 52.7 to 63.6 s | 14.7 |
| sense_fast | habsense | 65 | 11.3 to 18.6 s | 14.3 |
| offset | habsense | 150 samples at tt (the 50-sample rows judge samples 1 to 50) | 5.1 to 9.5 s | 14.2 |
| sedelay | habsense | 55 (5 corners, 50 samples at tt) | 7.0 to 8.8 s | 6.8 |
| model | habsense | 5 corners | 67.0 to 85.1 s | 6.2 |
| wellbias_mismatch | habsense | 50 samples at tt | 5.1 to 6.1 s | 4.5 |
| columns8 | hs_columns8 | 5 corners | 42.2 to 51.6 s | 3.9 |
| regen | habsense | 10 (corners and temperatures) | 9.1 to 10.5 s | 1.7 |
| energy | habsense | tt | 78.2 s | 1.3 |
| column | hs_column | 5 corners | 13.2 to 13.9 s | 1.1 |
| flow | habsense | 1 | 48.0 s | 0.8 |
| logic | habsense | 1 | 0.1 s | 0.0 |
| faults: column_unresolved_read (slice), sa_tail_drawn_long (model), sedelay_starving_too_wide (sedelay), ctrl_mode_on_clk_rise (logic) | habsense | 1, 5, 5, 1 | - | 3.0, 5.7, 0.6, 0.0 |

The benches add up to 109.3 CPU-minutes, faults included; the spec check of habsense took 2864 s
of wall time and its faults 386 s. The 150 offset samples add about 10 CPU-minutes to CI 14f5d31's
50 (F5-3 priced them at 13). The documents were written after that run, and one refactor followed
it (scripts/read_plots.py takes its metered slice from scripts/make_benches.py; the benches are
written unchanged); CI was then run once more on the final commit, below.

**CI f9443d5 on 2 cores**, the final run: `.ci/run` on a clean clone of commit f9443d5 (bc6cecc
with the documents and the refactor) with an empty HOME, held to two cores with `taskset -c 0,1`
on the otherwise idle machine: **56 min 30 s of wall time** (`/usr/bin/time`; `.ci/run` printed
56 min), 107.6 CPU-minutes (105.4 user, 2.2 system), SIGNOFF PASS on all three configurations with
the locked limits compared, exit 0; the spec check of habsense took 2698 s and its faults 433 s.
Its spec/values.csv equals CI bc6cecc's in every figure of all three configurations (sorted and
compared line by line), so the figures above and in the datasheet hold for it.

**CI e2e1d02**, the last run: `git clone . /tmp/clean && cd /tmp/clean && bash .ci/run` on commit
e2e1d02, which adds the near-trip bench's split of each delay into the SA's phase and the latch's
share (extra measures only), drops the met stretch row from signoff/pending and corrects
documents: SIGNOFF PASS on all three configurations, exit 0, 18 min 58 s of wall time on 8 cores
(114.6 CPU-minutes); the lock was not compared there, since no ../shared lies beside /tmp/clean
(it passed in CI bc6cecc and CI f9443d5, and `signoff lock` passes on the project). Every row's
worst figure equals CI bc6cecc's. It was not held to two cores; the two-core wall time is CI
f9443d5's. The commits after it change doc/ and README.md only.

**CI 80e6373 on 2 cores** (issue "Documents: sense delay conditions, DOUT's load and the row
driver's timing", which changes documents only): `.ci/run` on a clean clone of commit 80e6373 in
/work/ci24, beside ../shared, with an empty HOME, held to two cores with `taskset -c 0,1` on this
session's machine, otherwise idle: **80 min 2 s of wall time** (`/usr/bin/time`; `.ci/run` printed
80 min), 154.8 CPU-minutes (151.9 user, 2.9 system, bash's `times`), SIGNOFF PASS on all three
configurations with the locked limits compared, exit 0; the spec check of habsense took 3885 s and
its faults 534 s. Every figure that the README and the datasheet quote equals this run's (read
from its spec/values.csv and run logs); CI bc6cecc's values.csv is not on this machine, so the two
files were not compared whole. The same decks ran about 1.4 times slower a run than in CI bc6cecc
(slice 285.3 to 306.3 s a corner against 174.7 to 203.2 s), so the wall time is 21 minutes longer,
still inside the 90 minutes. Each bench from `make run-times` on that run's folders:

| bench | configuration | runs in CI | time a run | CPU minutes |
|---|---|---|---|---|
| slice | habsense | 5 corners | 285.3 to 306.3 s | 24.7 |
| sense_lp | habsense | 65 (corners and temperatures, 50 samples at tt) | 11.7 to 30.9 s | 20.5 |
| sense_fast | habsense | 65 | 12.1 to 31.3 s | 18.0 |
| wellbias | habsense | 15 (corners and temperatures) | 59.6 to 84.4 s | 17.3 |
| offset | habsense | 150 samples at tt | 5.4 to 10.2 s | 17.1 |
| sedelay | habsense | 55 (5 corners, 50 samples at tt) | 8.4 to 18.1 s | 10.6 |
| model | habsense | 5 corners | 80.8 to 111.0 s | 7.8 |
| wellbias_mismatch | habsense | 50 samples at tt | 5.8 to 14.1 s | 7.4 |
| columns8 | hs_columns8 | 5 corners | 68.5 to 90.1 s | 6.9 |
| regen | habsense | 10 (corners and temperatures) | 10.8 to 18.2 s | 2.4 |
| energy | habsense | tt | 120.7 s | 2.0 |
| flow | habsense | 1 | 75.1 s | 1.3 |
| column | hs_column | 5 corners | 13.5 to 17.4 s | 1.2 |
| logic | habsense | 1 | 0.2 s | 0.0 |
| faults: column_unresolved_read (slice), sa_tail_drawn_long (model), sedelay_starving_too_wide (sedelay), ctrl_mode_on_clk_rise (logic) | habsense | 1, 5, 5, 1 | - | 6.7, 7.7, 1.0, 0.0 |

The benches add up to 152.5 CPU-minutes, faults included.
