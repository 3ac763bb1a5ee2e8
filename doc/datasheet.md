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
("array extracted"). Each table names its run: **CI 14f5d31** is `.ci/run` on a clean clone of
commit 14f5d31, 2026-12-25 (`signoff run` on signoff/habsense.toml, signoff/hs_column.toml and
signoff/hs_columns8.toml; SIGNOFF PASS on all three, the locked limits compared). **CI 688ed5a**
is the same on commit 688ed5a, before the bitlines were trimmed to 250 fF and the array drawn.

## Pins (hs_slice)

| pin | direction | function |
|---|---|---|
| CLK | in | precharge while low, sense while high (10 ns cycle, 5 ns high in the benches) |
| RST_N | in | low: well tied to VDD (FBB_EN = 0), CSEL latch and MODE register cleared |
| MODE | in | 1 fast (forward-biased SA well), 0 low power; registered on CLK fall |
| EMA | in | 1 adds about 40 % to the sense-enable delay for extra read margin |
| CSEL | in | pair select of the 2:1 mux: followed while CLK is low, held while CLK is high |
| WLT | in | wordline timing from the row decoder; starts the sense-enable delay line |
| BL0..BL15, BLB0..BLB15 | inout | bitline pairs; pairs 2k and 2k+1 share column k |
| DOUT0..DOUT7 | out | read data, held until the next read resolves |
| SAE | out | sense enable, for the row driver (WL = row select AND CLK AND NOT SAE) |
| VDD, VSS | supply | 1.62 to 1.98 V; VSS also biases the substrate |

The SA's well VNW, the delay line's DLY and the control's PRE_N, S0/S1 and FBB_EN are internal.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| clock | 10 ns cycle, 5 ns high (the benches' cycle) |
| bitline load | 250 fF a bitline (16 drawn rows and 240 lumped), the column's own wiring included |

Corners run: tt (1.80 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 105 C, low R and C),
sf (1.62 V, -40 C), fs (1.62 V, 105 C); sense and well figures also at -40 and 105 C at each corner.

## Characteristics (CI 14f5d31)

| figure | condition | min | typ (tt) | max | limit | netlist | row |
|---|---|---|---|---|---|---|---|
| sense delay, SAE to DOUT, fast mode | 70 mV at the SA, all corners at -40 and 105 C | 0.450 ns | 0.599 / 0.705 ns (-40 / 105 C) | 0.988 ns (ss, 105 C) | 1.2 ns | column extracted | sense_delay_fast |
| sense delay, low-power mode | as above | 0.451 ns | 0.600 / 0.707 ns | 0.992 ns (ss, 105 C) | 1.6 ns | column extracted | sense_delay_lp |
| sense delay, eight-column array | 70 mV, both modes, worst column, every corner | 0.598 ns (ff) | 0.714 ns | 0.999 ns (ss) | 1.2 ns | array extracted | columns8_sense_delay |
| offset, untrimmed, fast mode | 50 mismatch samples, tt | -22.2 mV | mean -0.92 mV, sigma 7.10 mV | +14.6 mV | sigma 8 mV (stretch 5, missed) | column extracted | offset_sigma |
| read at 1 mV | both modes, both DOUT edges, all corners at -40 and 105 C | | right DOUT inside the SAE window everywhere | | every read | column extracted | regen_near_trip |
| read access, WL 50 % to DOUT 50 % | 16-column slice, own cells and delay line, fast mode, settled | 0.955 ns (ff) | 1.189 ns | 1.725 ns (ss) | 4.5 ns | column extracted | read_access |
| differential at SAE, least of all reads | slice, weak cell included, both modes and EMA settings | 85.3 mV (fs) | 114.3 mV | | 70 mV | column extracted | slice_differential |
| differential at SAE, delay-line bench | weak cell read right after a mux switch, EMA 0, the delay line with its real load | 88.8 mV (fs) | 119.9 mV; mean less 3 sigma 102.5 mV (50 samples, mismatch in delay line and cells) | | 70 mV | column extracted | sedelay_differential, sedelay_differential_3sigma |
| energy per read and column | fast mode, 10 ns cycle, both pairs and 1/8 of shared blocks | | 795.4 fJ | | 800 fJ | column extracted | energy_per_read |
| forward bias VDD - VNW, fast mode | eight wells, -40 / 27 / 105 C | 0.284 V (ss, -40 C) | | 0.359 V (ff, 105 C) | 0.25 to 0.40 V | schematic | well_forward_bias |
| forward bias under mismatch | 50 samples, tt, settled (short deck) | 0.310 V | mean 0.320 V, sigma 5.5 mV | 0.332 V | 0.25 to 0.40 V | schematic | well_forward_bias_mismatch |
| highest forward bias | power-up with reset, switches, eight columns firing, 100 mV supply steps | | | 0.374 V (ff, 105 C) | 0.40 V | schematic | well_forward_bias_peak |
| lowest forward bias once settled | reads, 2 uA load step, 100 mV supply steps with 1 ns edges | 0.268 V (ss, -40 C) | | | 0.25 V | schematic | well_forward_bias_low |
| well settling, 10 mV | power-up (from the end of a 10 ns ramp), both mode switches | | 20.3 ns | 40.0 ns (sf, -40 C) | 100 ns (target 50 ns) | schematic | well_startup, well_startup_target |
| follower overshoot after a 2 uA load step | eight wells | | | 0.20 % (sf, -40 C) | 10 % | schematic | well_buffer_stability |
| generator supply current, low power | settled | | | 0.030 nA (sf, 105 C) | 10 nA | schematic | well_low_power_current |
| bitline total, sense benches | measured from a known charge, every corner at -40 and 105 C | 243.8 fF (sf) | 249.6 / 250.3 fF | 256.4 fF (fs, 105 C) | 237.5 to 262.5 fF | column extracted | sense_fast_bitline, sense_lp_bitline |
| area | drawn blocks | | hs_column 213.15 um2 (5.00 x 42.63 um, two cell pitches); hs_outlatch 27.88 um2 (5.00 x 5.575 um); hs_columns8 1928.2 um2 (40.00 x 48.21 um); hs_wellbias 2247.4 um2 (one a slice) | | | layout | - |

Fast mode is hardly faster than low power in this design: 0.599 against 0.600 ns at tt, -40 C and
0.988 against 0.992 ns at ss, 105 C. See doc/notes/sa-fbb-benefit.md.

## Plots

Made by `python3 scripts/plots.py SPEC --label "CI 14f5d31"` on that run's spec folder (`make plots`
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
CI 14f5d31:

![A fast-mode read](img/read_waveforms.png)

![Energy per read by block](img/energy_blocks.png)

| block | energy per read and column, tt, fast mode |
|---|---|
| sense column (precharge, mux, SA, well decap) | 591.7 fJ |
| control logic, one eighth | 97.0 fJ |
| output latch | 49.1 fJ |
| well-bias generator, one eighth | 42.4 fJ |
| sense-enable delay line, one eighth | 15.2 fJ |
| slice, per column | 795.4 fJ |

The column's share is mostly the bitlines' recharge: the read leaves the discharged bitline about
0.38 V down by the end of CLK high, as the plot shows, most of it after SAE, when the SA's input
pair pulls charge through the mux that stays on. The control logic's share is mostly PRE_N's
precharge gates and wire. The generator's is its bias current in fast mode.

## Layout

hs_column is 5.00 um wide, two cell pitches, and 42.63 um tall. Its output latch, 5.00 x 5.575 um,
sits under it, and eight of each abut into hs_columns8 (layout/hs_columns8.tcl), 40.00 x 48.21 um.
Every shared line joins by abutment: PRE_N, the selects, SAE, VNW, VDD and VSS cross each column
on metal1, and VSS also on a metal3 sheet over the sense amplifiers. Each latch's inputs and
supplies meet its column's on metal2 and metal3 at their common edge. The bitlines enter at the
top on metal4, one track a line at the cell pitch; DOUT leaves each latch at its bottom edge on
metal2. The drawn blocks are the well decap's and the sense amplifier's n-well (VNW) on one side
and the precharge's and mux's VDD well on the other, so a neighbour above or below must keep its
own wells 0.64 um from the array's edges, as the array does.

Metal covers the drawn cells as follows (`make density`, over each cell's outline, commit
14f5d31):

| cell | metal1 | metal2 | metal3 | metal4 |
|---|---|---|---|---|
| hs_column | 25.9 % | 21.6 % | 65.7 % | 6.2 % |
| hs_outlatch | 22.0 % | 23.6 % | 9.6 % | 0 % |
| hs_columns8 | 25.4 % | 21.8 % | 59.2 % | 5.5 % |

The kit's rule m3.pd.1d asks that at least 40 % of the die be free of metal3, that is, at most
60 % covered. The array alone is at 59.2 %, so the slice's fill must leave the array without
metal3 fill, and the rest of the slice and the macro must keep their metal3 under 60 % on average.
Density is not checked by signoff on these cells, which are not finished tiles.

## Timing rules for the user

- The row driver drops the wordline on SAE: WL = row select AND CLK AND NOT SAE.
- Row select and WLT fall early in CLK low, so that the delay line's output DLY is low before CLK
  rises; a WLT held into the next cycle fires its sense enable at once.
- Change EMA, CSEL and row select early in CLK low (the benches change them 1 ns after CLK falls).
  The mux follows CSEL while CLK is low and holds it while CLK is high, so its inputs settle during
  the precharge; MODE is registered on CLK fall.
- After a switch from low power to fast mode, reads are correct at once (slice) and reach fast-mode
  speed once the well has settled: at most 40.0 ns (sf, -40 C, the worst of power-up and both
  switches; schematic, CI 14f5d31), so 4 cycles of 10 ns.
- EMA = 1 adds about 40 % to the sense-enable delay; at EMA 1 in low power the rule
  t_WLT + 1.4 td + 1.8 ns must fit in CLK high (hs_sedelay's comments).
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
did not use (CI 14f5d31):

| corner | worst error of the model's sense delay | t_int, fast mode, DOUT falling, at 27 C and 1.8 V |
|---|---|---|
| tt | 1.65 % | 0.523 ns |
| ss | 2.58 % | 0.527 ns |
| ff | 1.69 % | 0.450 ns |
| sf | 2.77 % | 0.437 ns |
| fs | 1.07 % | 0.499 ns |

Limit 15 % (model_agreement); the integration time is held to 0.60 ns (model_integration_fast), so
a slower column fails though a refitted model would still agree. Under 1 mV the model
holds the 1 mV delay; it knows nothing of offset, so a read under the offset is not modelled.

Sense delay against temperature and supply, from the model's defaults (`make model-sweep`, which
writes doc/model_sweep.csv beside the plot; the model's sweep, not new transistor runs; the
slower of DOUT's two edges). The defaults are the tt fit of commit c1052c4, as the plot's title
says; `make model-sweep` on commit 4ce8f6a wrote the same doc/model_sweep.csv:

![Sense delay against temperature and supply, model](img/model_sweep.png)

## Noise (estimate)

`make noise-estimate` linearises the SA's input pair and tail (the schematic's devices) about the
start of the integration (SAE high, inputs 50 mV under VDD, XN and XP at 1.2 V) and refers their
.noise to the differential input, integrated from 1 MHz to the integrator's noise bandwidth
1 / (2 t_int). It is an estimate: a StrongARM latch is sampled and time-varying, and the latch
pairs' noise during regeneration is left out.

Run on the tree of commit 6367dc3:

| corner | input-referred density at 100 MHz | integrated, rms |
|---|---|---|
| tt, 1.80 V, 27 C, t_int 0.52 ns | 7.6 nV/rtHz | 0.21 mV |
| ss, 1.62 V, -40 C, t_int 0.53 ns | 7.4 nV/rtHz | 0.20 mV |
| ff, 1.98 V, 105 C, t_int 0.45 ns | 7.9 nV/rtHz | 0.23 mV |

About 3 % of the offset sigma (7.1 mV): the read margin is set by offset, not noise.

## Control logic

rtl/hs_ctrl.sv is the control block in synthesisable SystemVerilog. Its self-checking bench around
the model (reads in both modes and EMA settings, mode switches, the CSEL latch, PRE_N and SAE) and
its reset test pass with no failure and no unknown output (Icarus, CI 14f5d31). Through the kit's
stock OpenROAD flow (sky130hd, flow/hs_ctrl.sdc, slow and fast corners with a 5 % derate) it
routes with no violation, 0.524 ns of setup slack and 0.467 ns of hold slack (CI 14f5d31), into
14 kit cells: the CSEL latch, the MODE register on CLK fall, the gates, 8-drive buffers on the
outputs and one delay buffer on RST_N that the flow adds for hold. The flow builds no clock tree
(flow/pre_cts.tcl): CLK clocks two state cells, and a tree's buffers would only add delay and
energy. The flow's netlist, written to SPICE, is ip/hs_ctrl.spice, and it is what the slice and
energy benches simulate; `signoff run` rebuilds it and fails if the committed copy differs. The
constraints declare SAE = DLY AND CLK a timing exception: DLY changes inside CLK high by design,
and the sense instant is the delay line's, judged in SPICE.

## Not characterised yet

Mismatch at corners other than tt (one exception: the delay line's bench at fs, mean less three
sigma 71.8 mV, doc/review.md R3-4); noise in transient (above, only a linear estimate).
