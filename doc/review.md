# Review table

Each finding of the plan's design review (doc/design_review.rst keeps the failing cases and the
fixes), with the bench, run or test that shows it, its figure and its status. Every figure here is
from the schematic: no block is drawn yet, so nothing is extracted.

Runs named below:
- **CI af09c05**: `.ci/run` on a clean clone of commit af09c05, 2026-12-25, which ran
  `signoff run signoff/habsense.toml` whole (every bench, every corner, 50 mismatch samples at tt);
  figures from its spec/table.md, spec/values.csv and each run's log.
- **drive af09c05**: `signoff sim signoff/habsense.toml drive --corner tt,ss,ff,sf,fs`, same sources (the
  drive bench is judged by no row, so `signoff run` does not run it).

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

## Findings from the runs

Found by simulation after the review; the plan itself (its architecture and budgets) is not the
project's to change, so each stands here with what it needs.

| finding | shown by | figure | run | status |
|---|---|---|---|---|
| F-1, the forward-biased PMOS pair barely speeds the read: in this NMOS-input StrongARM the falling output decides, through NMOS devices, and the pair turns on only near VDD/2, where the output latch takes over | sense_fast against sense_lp; a delay split and eleven pair sizes by hand (doc/notes/sa-fbb-benefit.md) | fast mode 0.433 against 0.435 ns at tt (0.6 % quicker), 0.647 against 0.651 ns at ss, 105 C (0.6 %); no pair size gave more than 1 % | CI af09c05; hand runs in the note | open: every locked row is met in both modes, but the plan's premise does not hold here. A 10 % gain needs a plan change: bias on the NMOS latch pair (the sense amplifier thesis, section 4.2, biases its pull-down NMOS), or a topology whose regenerating devices sit in the biased well. The output latch's PMOS in VNW gave about 4 % by hand |
| F-2, the output latch's load on OUTP and OUTN depended on its held bit (NAND latch), a history-dependent offset of +-4.8 mV | offset bisection with Q = 0 and Q = 1 held (doc/notes/sa-outlatch-held-state.md) | now within the 0.2 mV step | sim offset, tt | fixed: input inverters and a NOR latch |
| F-3, the SA resized for offset raised the energy per read to 846 fJ | energy bench, per-block split by hand (doc/notes/col-energy-over.md) | 750.1 fJ | CI af09c05 | fixed by resizing; the bitline restore (about 333 fJ) is the largest term left |
| F-4, the well settled in 84.5 ns at sf, -40 C, over the plan's 50 ns; the power-up figure had counted the bench's 50 ns supply ramp | wellbias (doc/notes/well-settle-slow.md, well-powerup-settle-measure.md) | settle_ns at most 45.1 ns (ss, 105 C) | CI af09c05 | fixed; row well_startup_target holds the 50 ns |
| F-5, the plan's forward-bias slope and spread targets are missed while the limit holds | wellbias at -40, 27, 105 C | +0.18 mV/K at tt; ff 28 mV over tt at 27 C | CI af09c05 | open against the plan's targets only (DR-11) |

## What kind "models" does not check

signoff's kind "models" judges each row's figure as printed. It does not check the three things
below, so they are shown here.

- **Every corner ran.** spec/values.csv of CI af09c05 holds 266 figures: tt 137, ss 32, ff 33, sf 31, fs 33. Every row
  with a bench ran at all five corners (sense and well rows also at their temperatures), except
  energy_per_read, function_typical (tt by the specification) and the mismatch rows (50 samples at tt).
  The six rows of later parts (model, logic, flow) did not run: their benches do not exist yet, and
  they stand in signoff/pending.
- **ip/ holds only kit devices and kit cells.** `grep -hE '^\s*[A-Za-z]' ip/*.spice` less .subckt,
  .ends, .param and .include lines gives 9 C lines and 112 X lines; the X lines name only the project's own blocks and
  sky130_fd_pr__nfet_01v8, pfet_01v8, pfet_01v8_lvt, res_high_po and sky130_fd_sc_hd cells
  (and2_1, and2_2, buf_2, buf_8, dfrtn_1, dfrtp_1, inv_2). The C lines are the nine estimated wire loads
  in hs_slice, marked as such. No V, I, E, F, G, H, B, S or W element stands in ip/. Run on commit af09c05.
- **Each script's figure comes from a simulation.** scripts/offset.py runs ngspice in pipe mode on
  $SIGNOFF_HEADER and $SIGNOFF_NETLIST, keeps one mismatch draw through the search (alterparam and
  reset), and logs every decision with OUTP and OUTN in command.log (each of the 50 CI samples has its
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
