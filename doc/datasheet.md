# habsense datasheet

Read path of an embedded SRAM macro, SKY130, 1.8 V devices: eight sense columns a slice, each with
precharge and equaliser for two bitline pairs, a 2:1 mux, a StrongARM latch sense amplifier whose
cross-coupled PMOS pair sits in its own n-well (VNW), and a set-reset output latch; shared by the
eight: a well-bias generator that forward-biases VNW in fast mode, a current-starved sense-enable
delay line with two settings (EMA), and the control logic.

**Status of these figures.** The sense column (precharges, mux, SA and its well decap) is drawn
and every sense, offset, energy and slice figure simulates its Magic extraction ("column
extracted"); the well-bias generator, the delay line and the output latches are simulated from
their schematics there, as the specification's well rows ask, and the control logic as the
kit-cell netlist that the stock OpenROAD flow builds from rtl/hs_ctrl.sv, with estimated wire
loads outside the drawn columns. The output latch is drawn too, and eight columns with their
latches tile into an array that passes DRC and LVS and is simulated extracted in its own bench
("array extracted"). Each table names its run: **CI bc6cecc** is `.ci/run` on a clean clone of
commit bc6cecc with an empty HOME, held to two cores (`taskset -c 0,1`), 2026-12-26 (`signoff run`
on signoff/habsense.toml, signoff/hs_column.toml and signoff/hs_columns8.toml; SIGNOFF PASS on all
three, the locked limits compared, in 58 min 46 s). **CI 14f5d31** is the same on commit 14f5d31,
2026-12-25, before the SA's tail and pairs were resized (doc/notes/sa-tail-choice.md,
doc/notes/sa-offset-spend.md).

## Characteristics (CI bc6cecc)

| figure | condition | min | typ (tt) | max | limit | netlist | row |
|---|---|---|---|---|---|---|---|
| sense delay, SAE to DOUT, fast mode | 70 mV at the SA, all corners at -40 and 105 C; sense bench: SAE from a kit buf_8 driven by 60 ps source edges through 30 ohm, output latch schematic, 10 fF on DOUT | 0.395 ns | 0.537 / 0.610 ns (-40 / 105 C) | 0.876 ns (ss, 105 C) | 1.2 ns | column extracted | sense_delay_fast |
| sense delay, low-power mode | as above | 0.395 ns | 0.537 / 0.611 ns | 0.878 ns (ss, 105 C) | 1.6 ns | column extracted | sense_delay_lp |
| the SA's own phase, SAE to its first output at VDD/2 | 70 mV, low power, all corners at -40 and 105 C, SAE as above (sa_phase_ns of the sense benches) | 0.211 ns (ff, -40 C) | 0.279 / 0.373 ns (-40 / 105 C) | 0.528 ns (ss, 105 C) | - | column extracted | - |
| sense delay, eight-column array | 70 mV, both modes, worst column, every corner; SAE from a kit buf_8 driven by 60 ps source edges through 30 ohm, the drawn latches extracted with the array, 10 fF on each DOUT | 0.511 ns (ff) | 0.636 ns | 0.922 ns (ss) | 1.2 ns | array extracted | columns8_sense_delay |
| offset, untrimmed, fast mode | 50 mismatch samples, tt (the locked draw) | -11.4 mV | mean -1.46 mV, sigma 4.85 mV | +9.9 mV | sigma 8 mV (stretch 5) | column extracted | offset_sigma, offset_sigma_stretch |
| offset over 150 samples | 150 mismatch samples, tt; the first 50 are the row above | -18.1 mV | mean -0.30 mV, sigma 5.77 mV | +17.5 mV | sigma 7.0 mV (project row) | column extracted | offset_sigma_150 |
| read at 1 mV | both modes, both DOUT edges, all corners at -40 and 105 C; near-trip bench: SAE from a kit buf_4 driven by 60 ps source edges through 30 ohm with 10 fF on SAE, output latch schematic, 10 fF on DOUT | | right DOUT inside the SAE window everywhere | | every read | column extracted | regen_near_trip |
| fast mode's gain over low power | least over 1, 5, 20, 70 mV and both DOUT edges, all corners at -40 and 105 C; near-trip bench, SAE and DOUT as above | +0.044 % (ff, -40 C) | | +0.23 % | at least 0 % (project row) | column extracted | fast_mode_not_slower |
| read access, WL 50 % to DOUT 50 % | 16-column slice, own cells, delay line and control (SAE from the control block), fast mode, settled; output latch schematic, 10 fF on each DOUT | 0.895 ns (ff) | 1.118 ns | 1.659 ns (ss) | 4.5 ns | column extracted | read_access |
| differential at SAE, least of all reads | slice, weak cell included, both modes and EMA settings | 75.3 mV (fs) | 101.6 mV | | 70 mV | column extracted | slice_differential |
| the SA's share of its bitlines' differential at SAE | slice, least over the reads of each data | 66.7 % (sf) | 75.2 % | 79.8 % (fs) | - | column extracted | - |
| differential at SAE, delay-line bench | weak cell read right after a mux switch, EMA 0, the delay line with its real load | 80.3 mV (fs) | 110.4 mV; mean less 3 sigma 97.1 mV (50 samples, mismatch in delay line and cells) | | 70 mV | column extracted | sedelay_differential, sedelay_differential_3sigma |
| energy per read and column | fast mode, 10 ns cycle, both pairs and 1/8 of shared blocks; the row driver of the timing rules | | 752.4 fJ | | 800 fJ; 760 fJ (project row) | column extracted | energy_per_read, energy_margin |
| forward bias VDD - VNW, fast mode | eight wells, -40 / 27 / 105 C | 0.284 V (ss, -40 C) | | 0.359 V (ff, 105 C) | 0.25 to 0.40 V | schematic | well_forward_bias |
| forward bias under mismatch | 50 samples, tt, settled (short deck) | 0.310 V | mean 0.320 V, sigma 5.5 mV | 0.332 V | 0.25 to 0.40 V | schematic | well_forward_bias_mismatch |
| highest forward bias | power-up with reset, switches, eight columns firing, 100 mV supply steps | | | 0.371 V (ff, 105 C) | 0.40 V | schematic | well_forward_bias_peak |
| lowest forward bias once settled | reads, 2 uA load step, 100 mV supply steps with 1 ns edges | 0.268 V (ss, -40 C) | | | 0.25 V | schematic | well_forward_bias_low |
| well settling, 10 mV | power-up (from the end of a 10 ns ramp), both mode switches | | 13.5 ns | 39.7 ns (sf, -40 C) | 100 ns (target 50 ns) | schematic | well_startup, well_startup_target |
| follower overshoot after a 2 uA load step | eight wells | | | 0.19 % (sf, -40 C) | 10 % | schematic | well_buffer_stability |
| generator supply current, low power | settled | | | 0.030 nA (sf, 105 C) | 10 nA | schematic | well_low_power_current |
| bitline total, sense benches | measured from a known charge, every corner at -40 and 105 C | 243.7 fF (sf) | 249.5 / 250.2 fF | 256.4 fF (fs, 105 C) | 237.5 to 262.5 fF | column extracted | sense_fast_bitline, sense_lp_bitline |
| area | drawn blocks | | hs_column 206.65 um2 (5.00 x 41.33 um, two cell pitches); hs_outlatch 27.88 um2 (5.00 x 5.575 um); hs_columns8 1876.2 um2 (40.00 x 46.91 um); hs_wellbias 2247.4 um2 (one a slice) | | | layout | - |

The sense delays and the SA's phase above, the two tables below and the model come from benches
that drive SAE from a kit buffer fed 60 ps source edges and keep the output latch as its schematic
(the array excepted); each names its bench and driver. In a slice as built, SAE comes from the
control block (an and2_1 into a buf_4 that drives eight columns and the row gates) and the output
latch is the drawn one: the control block's SAE and the drawn latch's extraction make DOUT later
there than these figures. No bench of this project times SAE to DOUT in the slice with the latch
extracted, so this datasheet gives no figure for it; time DOUT with margin over these figures, and
keep DOUT's load as the timing rules give it.

Fast mode buys little in this design: the StrongARM decides on its falling output through NMOS
devices in series, and the forward-biased PMOS pair only restores the rising side (design review
R4-2, R5-2; doc/notes/sa-fbb-benefit.md). The SA's tail and pairs are sized so that fast mode is
never the slower (doc/notes/sa-tail-choice.md, doc/notes/sa-offset-spend.md).

## Fast mode against low power (CI bc6cecc)

Sense delay, SAE to DOUT at VDD/2, on the near-trip bench (the differential set at the SA
inputs, generator on the well, SAE from a kit buf_4 driven by 60 ps source edges through 30 ohm
with 10 fF on SAE, output latch schematic, 10 fF on DOUT), in both modes and with both DOUT
edges; the gain is 100 (low power - fast) / low power. `python3 scripts/gain_table.py
build/signoff/habsense --command "CI bc6cecc"` on the run's folder; the table below keeps tt, ss at -40 C, sf at -40 C
and the corner of the least gain, ff (every corner at -40 and 105 C is in the run):

| Corner | dV (mV) | DOUT rise: fast | low power | gain % | DOUT fall: fast | low power | gain % |
|---|---:|---:|---:|---:|---:|---:|---:|
| tt, 1.8 V, -40 C | 1 | 0.687 | 0.692 | 0.80 | 0.606 | 0.611 | 0.86 |
| tt, 1.8 V, -40 C | 5 | 0.617 | 0.620 | 0.37 | 0.521 | 0.524 | 0.49 |
| tt, 1.8 V, -40 C | 20 | 0.560 | 0.561 | 0.19 | 0.461 | 0.462 | 0.22 |
| tt, 1.8 V, -40 C | 70 | 0.523 | 0.524 | 0.08 | 0.424 | 0.424 | 0.09 |
| tt, 1.8 V, 105 C | 1 | 0.808 | 0.814 | 0.75 | 0.751 | 0.755 | 0.53 |
| tt, 1.8 V, 105 C | 5 | 0.728 | 0.730 | 0.38 | 0.655 | 0.658 | 0.44 |
| tt, 1.8 V, 105 C | 20 | 0.655 | 0.657 | 0.27 | 0.579 | 0.581 | 0.31 |
| tt, 1.8 V, 105 C | 70 | 0.598 | 0.599 | 0.14 | 0.521 | 0.522 | 0.16 |
| ss, 1.62 V, -40 C | 1 | 1.075 | 1.092 | 1.61 | 0.941 | 0.960 | 1.98 |
| ss, 1.62 V, -40 C | 5 | 0.944 | 0.951 | 0.77 | 0.786 | 0.794 | 0.97 |
| ss, 1.62 V, -40 C | 20 | 0.848 | 0.851 | 0.35 | 0.686 | 0.689 | 0.45 |
| ss, 1.62 V, -40 C | 70 | 0.797 | 0.799 | 0.16 | 0.635 | 0.636 | 0.21 |
| sf, 1.62 V, -40 C | 1 | 0.918 | 0.933 | 1.54 | 0.789 | 0.808 | 2.30 |
| sf, 1.62 V, -40 C | 5 | 0.805 | 0.811 | 0.72 | 0.640 | 0.646 | 1.00 |
| sf, 1.62 V, -40 C | 20 | 0.722 | 0.724 | 0.31 | 0.551 | 0.553 | 0.40 |
| sf, 1.62 V, -40 C | 70 | 0.678 | 0.679 | 0.10 | 0.506 | 0.507 | 0.13 |
| ff, 1.98 V, -40 C | 1 | 0.495 | 0.497 | 0.39 | 0.436 | 0.438 | 0.38 |
| ff, 1.98 V, -40 C | 5 | 0.451 | 0.452 | 0.21 | 0.380 | 0.381 | 0.24 |
| ff, 1.98 V, -40 C | 20 | 0.413 | 0.413 | 0.11 | 0.340 | 0.340 | 0.12 |
| ff, 1.98 V, -40 C | 70 | 0.384 | 0.385 | 0.04 | 0.311 | 0.311 | 0.06 |
| ff, 1.98 V, 105 C | 1 | 0.606 | 0.609 | 0.45 | 0.564 | 0.566 | 0.21 |
| ff, 1.98 V, 105 C | 5 | 0.549 | 0.550 | 0.14 | 0.492 | 0.492 | 0.17 |
| ff, 1.98 V, 105 C | 20 | 0.496 | 0.497 | 0.12 | 0.436 | 0.436 | 0.12 |
| ff, 1.98 V, 105 C | 70 | 0.452 | 0.452 | 0.05 | 0.391 | 0.391 | 0.05 |

At 70 mV fast mode buys 0.04 to 0.21 % here, and 0.2 to 2.3 % at 1 mV, most at the slow corners
cold; the least gain over every corner, temperature, differential and edge is +0.044 % (ff,
-40 C, row fast_mode_not_slower).

### The delay by stage (CI e2e1d02)

The same reads split into the SA's own phase (SAE at VDD/2 to its deciding output at VDD/2: OUTN
falling when DOUT rises, OUTP when it falls) and the output latch's share (the rest, to DOUT at
VDD/2), in ns; phase_*_ns and latch_*_ns of the near-trip bench, read from spec/regen/*/run.log
of CI e2e1d02 (`.ci/run` on a clean clone of commit e2e1d02, 8 cores, SIGNOFF PASS on all three
configurations, 18 min 58 s; no ../shared/lock beside that clone, so the lock was not compared
there). Its delays equal CI bc6cecc's.

| corner | dV | mode | DOUT rise: delay | SA phase | latch | DOUT fall: delay | SA phase | latch |
|---|---:|---|---:|---:|---:|---:|---:|---:|
| tt, 1.8 V, -40 C | 1 | fast | 0.687 | 0.391 | 0.295 | 0.606 | 0.404 | 0.202 |
| tt, 1.8 V, -40 C | 1 | low power | 0.692 | 0.392 | 0.300 | 0.611 | 0.404 | 0.208 |
| tt, 1.8 V, -40 C | 70 | fast | 0.523 | 0.265 | 0.258 | 0.424 | 0.266 | 0.158 |
| tt, 1.8 V, -40 C | 70 | low power | 0.524 | 0.265 | 0.259 | 0.424 | 0.265 | 0.159 |
| tt, 1.8 V, 105 C | 1 | fast | 0.808 | 0.550 | 0.257 | 0.751 | 0.568 | 0.183 |
| tt, 1.8 V, 105 C | 1 | low power | 0.814 | 0.554 | 0.260 | 0.755 | 0.568 | 0.187 |
| tt, 1.8 V, 105 C | 70 | fast | 0.598 | 0.360 | 0.238 | 0.521 | 0.360 | 0.162 |
| tt, 1.8 V, 105 C | 70 | low power | 0.599 | 0.360 | 0.238 | 0.522 | 0.361 | 0.162 |
| ss, 1.62 V, -40 C | 1 | fast | 1.075 | 0.576 | 0.499 | 0.941 | 0.594 | 0.348 |
| ss, 1.62 V, -40 C | 1 | low power | 1.092 | 0.577 | 0.515 | 0.960 | 0.594 | 0.367 |
| ss, 1.62 V, -40 C | 70 | fast | 0.797 | 0.383 | 0.414 | 0.635 | 0.383 | 0.252 |
| ss, 1.62 V, -40 C | 70 | low power | 0.799 | 0.383 | 0.416 | 0.636 | 0.383 | 0.253 |
| ss, 1.62 V, 105 C | 1 | fast | 1.178 | 0.791 | 0.387 | 1.089 | 0.809 | 0.280 |
| ss, 1.62 V, 105 C | 1 | low power | 1.193 | 0.797 | 0.395 | 1.101 | 0.812 | 0.290 |
| ss, 1.62 V, 105 C | 70 | fast | 0.858 | 0.509 | 0.349 | 0.748 | 0.509 | 0.239 |
| ss, 1.62 V, 105 C | 70 | low power | 0.860 | 0.510 | 0.350 | 0.750 | 0.510 | 0.240 |
| sf, 1.62 V, -40 C | 1 | fast | 0.918 | 0.430 | 0.488 | 0.789 | 0.448 | 0.341 |
| sf, 1.62 V, -40 C | 1 | low power | 0.933 | 0.430 | 0.503 | 0.808 | 0.445 | 0.363 |
| sf, 1.62 V, -40 C | 70 | fast | 0.678 | 0.292 | 0.386 | 0.506 | 0.293 | 0.214 |
| sf, 1.62 V, -40 C | 70 | low power | 0.679 | 0.292 | 0.387 | 0.507 | 0.292 | 0.214 |
| ff, 1.98 V, 105 C | 1 | fast | 0.606 | 0.412 | 0.194 | 0.564 | 0.429 | 0.135 |
| ff, 1.98 V, 105 C | 1 | low power | 0.609 | 0.413 | 0.195 | 0.566 | 0.429 | 0.137 |
| ff, 1.98 V, 105 C | 70 | fast | 0.452 | 0.272 | 0.180 | 0.391 | 0.273 | 0.119 |
| ff, 1.98 V, 105 C | 70 | low power | 0.452 | 0.273 | 0.180 | 0.391 | 0.273 | 0.119 |

DOUT rises through the output latch's stacked PMOS, so its share is 0.06 to 0.17 ns larger than
when DOUT falls. The SA's phase is the same in both modes to within 6 ps; what fast mode gains is
in the latch's share, where the forward-biased PMOS pair restores the rising side.

## Plots

Made by `python3 scripts/plots.py SPEC --label "CI bc6cecc"` on that run's spec folder (`make plots`
does the same for the last run in build/); the layout plot by `make layout-png`. The near-trip
bench reads each differential with both DOUT edges, which differ by the output latch (about
0.1 ns at tt, -40 C); the curve gives the slower:

![Sense delay against differential](img/delay_differential.png)

![Sense delay per corner](img/sense_delay.png)

![Forward bias against temperature](img/forward_bias.png)

![Offset trip points](img/offset.png)

![The sense column's layout](img/layout.png)

![Eight columns with their output latches](img/layout_array.png)

A read and its energy by block: `make read-plots` runs the energy bench once more at tt on the
cells of a signoff run (the extracted column among them), with one ammeter a block inside a copy
of the slice, and draws the measured read and each block's charge from VDD, shared eight ways.
The blocks add up to the bench's own figure (the script fails past 0.5 %). Run on the cells of
CI bc6cecc (`make read-plots RUN="CI bc6cecc"` in that run's clone):

![A fast-mode read](img/read_waveforms.png)

![Energy per read by block](img/energy_blocks.png)

| block | energy per read and column, tt, fast mode |
|---|---|
| sense column (precharge, mux, SA, well decap) | 565.4 fJ |
| control logic, one eighth | 82.5 fJ |
| output latch | 48.8 fJ |
| well-bias generator, one eighth | 42.4 fJ |
| sense-enable delay line, one eighth | 13.4 fJ |
| slice, per column | 752.4 fJ |

The column's share is mostly the bitlines' recharge (317.5 fJ of the column's 577.4 fJ at the
764.5 fJ design before the SA's pairs were resized, doc/notes/col-energy-margin.md) and the reset
of the SA's internal nodes (235.3 fJ there); the plot shows how far the bitlines fall by the end
of CLK high. The control logic's share is mostly PRE_N's
precharge gates and wire. The generator's is its bias current in fast mode.

## Idle supply current

The slice's supply current with CLK low and no read, after a reset phase and one read, by block
(benches/idle.sp, a transient: ammeters on each block's VDD; low power is the mean over 4 to 5 us
after the read, when the SA's tail node has nearly settled (doc/notes/idle-tail-settling.md; 0.8 %
more over the microsecond before), fast mode the mean over the 100 ns that end 390 ns after MODE
is taken). Run: `signoff sim signoff/habsense.toml idle
--corner tt` and `--corner ff --at temp=105`, on commit bc6cecc (column extracted, the rest
schematic). For the whole slice, eight columns:

| block | low power, tt, 27 C | low power, ff, 105 C | fast mode, tt, 27 C | fast mode, ff, 105 C |
|---|---|---|---|---|
| well-bias generator | 0.004 nA | 0.02 nA | 18.83 uA | 31.30 uA |
| eight columns | 15.95 nA | 156.9 nA | 0.016 uA | 0.194 uA |
| eight output latches | 6.86 nA | 2404 nA | 0.007 uA | 2.404 uA |
| delay line | 0.89 nA | 316.8 nA | 0.001 uA | 0.317 uA |
| control logic | 0.20 nA | 9.6 nA | 0.000 uA | 0.009 uA |
| slice | 23.9 nA | 2887 nA | 18.85 uA | 34.22 uA |

In fast mode the generator's bias current is nearly all of it (99.9 % at tt, 91 % at ff, 105 C);
in low power the well sits at VDD and the generator draws only leakage, and the slice's current is
the kit's leakage, most of it in the output latches at ff, 105 C.

## Layout

hs_column is 5.00 um wide, two cell pitches, and 41.33 um tall (CI bc6cecc's layouts). Its output latch, 5.00 x 5.575 um,
sits under it, and eight of each abut into hs_columns8 (layout/hs_columns8.tcl), 40.00 x 46.91 um.
Every shared line joins by abutment: PRE_N, the selects, SAE, VNW, VDD and VSS cross each column
on metal1, and VSS also on a metal3 sheet over the sense amplifiers. Each latch's inputs and
supplies meet its column's on metal2 and metal3 at their common edge. The bitlines enter at the
top on metal4, one track a line at the cell pitch; DOUT leaves each latch at its bottom edge on
metal2. The drawn blocks are the well decap's and the sense amplifier's n-well (VNW) on one side
and the precharge's and mux's VDD well on the other, so a neighbour above or below must keep its
own wells 0.64 um from the array's edges, as the array does.

Metal covers the drawn cells as follows (`make density`, over each cell's outline, commit
bc6cecc):

| cell | metal1 | metal2 | metal3 | metal4 |
|---|---|---|---|---|
| hs_column | 26.5 % | 21.4 % | 64.6 % | 6.4 % |
| hs_outlatch | 22.0 % | 23.6 % | 9.6 % | 0 % |
| hs_columns8 | 26.0 % | 21.7 % | 58.1 % | 5.7 % |

The kit's rule m3.pd.1d asks that at least 40 % of the die be free of metal3, that is, at most
60 % covered. The array alone is at 58.1 %, so the slice's fill must leave the array without
metal3 fill, and the rest of the slice and the macro must keep their metal3 under 60 % on average.
Density is not checked by signoff on these cells, which are not finished tiles.

## Timing rules for the user

- The row driver drops the wordline on SAE: WL = row select AND CLK AND NOT SAE. The energy figure
  assumes the benches' driver: one kit sky130_fd_sc_hd__and3b_4 a row, SAE on its inverted input
  A_N, CLK and row select on B and C, each wordline loaded by its 16 cells and no wire
  capacitance, in the energy bench and the slice alike. In the slice at tt the wordline falls
  0.182 ns after SAE (SAE 50 % rise to WL 50 % fall, worst read; wl_off_ns of `signoff sim
  signoff/habsense.toml slice --corner tt` on commit 534fea3, column extracted). The bitlines keep
  falling until WL falls, so a slower driver lets them fall further and can take a read past
  800 fJ.
- DOUT: every sense delay figure assumes a 10 fF capacitor on each DOUT, the benches' load. DOUT
  rises through the output latch's stacked PMOS, so a heavier load lengthens its rising edge and
  can take the sense delay past 1.2 ns at the slow, hot corner (ss, 1.62 V, 105 C). Buffer DOUT
  close to the latch.
- Row select and WLT fall early in CLK low, so that the delay line's output DLY is low before CLK
  rises; a WLT held into the next cycle fires its sense enable at once.
- Change EMA, CSEL and row select early in CLK low (the benches change them 1 ns after CLK falls).
  The mux follows CSEL while CLK is low and holds it while CLK is high, so its inputs settle during
  the precharge; MODE is registered on CLK fall.
- After a switch from low power to fast mode, reads are correct at once (slice) and reach fast-mode
  speed once the well has settled: at most 39.7 ns (sf, -40 C, the worst of power-up and both
  switches; schematic, CI bc6cecc), so 4 cycles of 10 ns.
- EMA = 1 adds 46 to 57 % to the sense-enable delay td over the five corners (td at EMA 0:
  0.317 ns at tt, 0.430 ns at fs; doc/notes/col-energy-margin.md); at EMA 1 in low power
  t_WLT + 1.6 td + 1.8 ns must fit in CLK high.
- RST_N low holds the well tied to VDD (FBB_EN = 0) and clears the CSEL latch and the MODE
  register. Hold RST_N low while VDD ramps and release it once the supply has settled.

## Real-number model

model/hs_sense.sv gives one column's sense delay and read data for system simulation:

    t_sense = t_int + tau * ln(100 mV / |dv|)
    t_int = T_INT[m,e] + T_INT_T[m,e] (T - 27 C) + T_INT_V[m,e] (VDD - 1.8 V), tau likewise

with dv the differential at the SA inputs as SAE rises, m the mode and e DOUT's edge (rising
through the output latch's stacked PMOS, falling through one NMOS). DOUT takes the sign of dv
t_sense after SAE rises. Its defaults are the typical corner's fit; scripts/model_bench.py fits
the 24 parameters to the extracted column at any corner (reads at 2, 10 and 70 mV at -40 and
105 C and at -40 C 0.1 V lower) and judges the model at 27 C at 1, 5, 20 and 40 mV, which the fit
did not use (CI bc6cecc). Its reads are the near-trip bench's: SAE from a kit buf_4 driven by
60 ps source edges through 30 ohm with 10 fF on SAE, the output latch schematic, 10 fF on DOUT.
In the slice, the control block's SAE and the drawn latch's extraction make DOUT later than the
model gives; no bench of this project measures by how much, so a system that times DOUT from the
model must leave margin for it.

| corner | worst error of the model's sense delay | t_int, fast mode, DOUT falling, at 27 C and 1.8 V |
|---|---|---|
| tt | 2.32 % | 0.451 ns |
| ss | 3.58 % | 0.453 ns |
| ff | 1.84 % | 0.381 ns |
| sf | 4.17 % | 0.366 ns |
| fs | 1.79 % | 0.425 ns |

Limit 15 % (model_agreement); the integration time is held to 0.60 ns (model_integration_fast), so
a slower column fails though a refitted model would still agree. Under 1 mV the model
holds the 1 mV delay; it knows nothing of offset, so a read under the offset is not modelled.

Sense delay against temperature and supply, from the model's defaults (`make model-sweep`, which
writes doc/model_sweep.csv beside the plot; the model's sweep, not new transistor runs; the
slower of DOUT's two edges). The defaults are the tt fit of commit 36b7fd2's column (the SA's
present sizes), and `make model-sweep` on commit bc6cecc wrote doc/model_sweep.csv and the plot:

![Sense delay against temperature and supply, model](img/model_sweep.png)

## Noise (estimate)

`make noise-estimate` linearises the SA's input pair and tail (the schematic's devices) about the
start of the integration (SAE high, inputs 50 mV under VDD, XN and XP at 1.2 V) and refers their
.noise to the differential input, integrated from 1 MHz to the integrator's noise bandwidth
1 / (2 t_int). It is an estimate: a StrongARM latch is sampled and time-varying, and the latch
pairs' noise during regeneration is left out.

Run on the tree of commit bc6cecc (the SA's present sizes), with t_int from the model's fit at
each corner (`python3 scripts/noise_estimate.py --corner C --vdd V --temp T --t-int-ns N`):

| corner | input-referred density at 100 MHz | integrated, rms |
|---|---|---|
| tt, 1.80 V, 27 C, t_int 0.45 ns | 7.9 nV/rtHz | 0.23 mV |
| ss, 1.62 V, -40 C, t_int 0.45 ns | 7.2 nV/rtHz | 0.21 mV |
| ff, 1.98 V, 105 C, t_int 0.38 ns | 8.8 nV/rtHz | 0.29 mV |

About 5 % of the offset sigma (5.77 mV over 150 samples): the read margin is set by offset, not
noise.

## Control logic

rtl/hs_ctrl.sv is the control block in synthesisable SystemVerilog. Its self-checking bench around
the model (reads in both modes and EMA settings, mode switches, the CSEL latch, PRE_N and SAE) and
its reset test pass with no failure and no unknown output (Icarus, CI bc6cecc). Through the kit's
stock OpenROAD flow (sky130hd, flow/hs_ctrl.sdc, slow and fast corners with a 5 % derate) it
routes with no violation, 0.689 ns of setup slack and 0.481 ns of hold slack (CI bc6cecc), into
15 kit cells: the CSEL latch, the MODE register on CLK fall, the gates, 4-drive buffers on the
outputs (sized to the measured PRE_N and SAE loads in the SDC, doc/notes/col-energy-margin.md) and one delay buffer on RST_N that the flow adds for hold. The flow builds no clock tree
(flow/pre_cts.tcl): CLK clocks two state cells, and a tree's buffers would only add delay and
energy. The flow's netlist, written to SPICE, is ip/hs_ctrl.spice, and it is what the slice and
energy benches simulate; `signoff run` rebuilds it and fails if the committed copy differs. The
constraints declare SAE = DLY AND CLK a timing exception: DLY changes inside CLK high by design,
and the sense instant is the delay line's, judged in SPICE.

## Not characterised yet

Mismatch at corners other than tt (one exception: the delay line's bench at fs, mean less three
sigma 66.96 mV over 50 samples on commit bc6cecc, under the 70 mV target: signoff/pending,
doc/notes/sedelay-fs-mismatch-margin.md); fast mode's gain under mismatch; noise in transient
(above, only a linear estimate).
