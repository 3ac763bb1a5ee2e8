# habsense

habsense is the read path of an embedded SRAM macro for a microcontroller, on the SKY130 kit with
1.8 V devices. A slice holds eight sense columns, each reading one of two bitline pairs through a
2:1 mux with a StrongARM latch sense amplifier. In fast mode the SA's cross-coupled PMOS pair sits in
its own n-well, VNW, forward-biased by 0.25 to 0.40 V, which lowers its threshold and shortens
regeneration. In low-power mode the well generator is off and VNW is tied to VDD. The slice shares a
well-bias generator, a sense-enable delay line and the control logic among its eight columns.

```
 CLK RST_N MODE EMA CSEL        WLT (row timing)          WL = row select AND CLK AND NOT SAE
    |                              |                          (user's row driver) -> array
 +--v-------------+   +------------v-----+
 | hs_ctrl        |<--| hs_sedelay       |   DLY
 | flow netlist   |   | current-starved, |
 | PRE_N S0/S1    |   | EMA: 2 settings  |
 | SAE FBB_EN     |   +------------------+
 +--+---+----+----+--> SAE (out, for the row driver)
    |   |    | FBB_EN    +-------------+
    |   |    +---------->| hs_wellbias |--VNW--+-- 8 x column well decap
    |   |                +-------------+       |
    |   |      x8 +----------------------------v-----------------------+
    |   +-------->| hs_column: 2 x hs_precharge, hs_colmux (2:1 TG),   |<-- BL/BLB x 2
    +----SAE----->|            hs_senseamp (PMOS pair on VNW)           |
                  +--------------------------+--------------------------+
                                             | OUTP/OUTN
                                  hs_outlatch (inverters, NOR SR latch) -> DOUT[k]
```

## Results

The sense column (precharges, mux, SA and well decap) is drawn (layout/hs_column.tcl) and every
row that names it simulates its Magic extraction. The well-bias generator and the output latch are
drawn too (layout/hs_wellbias.tcl, layout/hs_outlatch.tcl) and run extracted in the column bench;
in the read path's benches they and the delay line stay schematic, as the specification's well
rows ask, the control logic is the kit-cell netlist that the OpenROAD flow builds from
rtl/hs_ctrl.sv, and wire loads outside the drawn columns are estimates. Eight columns with a latch
under each abut at the 5.00 um pitch into hs_columns8 (layout/hs_columns8.tcl), which has its own
configuration and bench and is simulated extracted. Each figure names its netlist and the run that
made it, and each sense delay its SAE driver and output latch; in the slice, whose SAE comes from the
control block, DOUT comes later than these (the datasheet, below its characteristics table).

| figure | value | worst at | limit | netlist | run |
|---|---|---|---|---|---|
| sense delay, fast mode (SAE from a kit buf_8 with 60 ps source edges, output latch schematic, 10 fF on DOUT) | 0.876 ns | ss, 105 C | 1.2 ns | column extracted | CI bc6cecc |
| sense delay, low power (as above) | 0.878 ns | ss, 105 C | 1.6 ns | column extracted | CI bc6cecc |
| the SA's own phase, SAE to its first output at VDD/2 (as above) | 0.211 to 0.528 ns | ss, 105 C | - | column extracted | CI bc6cecc |
| offset sigma, 50 samples (the locked draw) | 4.85 mV (mean -1.46 mV) | tt | 8 mV (stretch 5, met on this draw) | column extracted | CI bc6cecc |
| offset sigma, 150 samples | 5.77 mV (mean -0.30 mV) | tt | 7.0 mV (project row) | column extracted | CI bc6cecc |
| correct reads at 70 mV, both modes | all | every corner, 50 samples at tt | 100 % | column extracted | CI bc6cecc |
| 1 mV read right inside the SAE window, both modes, both DOUT edges (SAE from a kit buf_4 with 60 ps source edges, output latch schematic, 10 fF on DOUT) | all | every corner, -40 and 105 C | all | column extracted | CI bc6cecc |
| fast mode's least gain over low power, 1 to 70 mV, both edges (as above) | +0.044 % | ff, -40 C | at least 0 % (project row) | column extracted | CI bc6cecc |
| energy per read and column (row driver: the datasheet's timing rules) | 752.4 fJ | tt | 800 fJ; 760 fJ (project row) | column extracted | CI bc6cecc |
| read access | 1.659 ns | ss | 4.5 ns | column extracted | CI bc6cecc |
| slice: wrong or unresolved bits | 0 | every corner | 0 | column extracted | CI bc6cecc |
| least differential at SAE, slice | 75.3 mV | fs | 70 mV | column extracted | CI bc6cecc |
| differential at SAE, delay-line bench | 80.3 mV (fs); 97.1 mV at 3 sigma over 50 samples (tt) | fs | 70 mV | column extracted | CI bc6cecc |
| bitline total, sense benches | 243.7 to 256.4 fF | fs, 105 C | 237.5 to 262.5 fF (project row) | column extracted | CI bc6cecc |
| column alone, correct read at 70 mV on 250 fF | all | every corner | all | column, generator and output latch extracted | CI bc6cecc |
| eight-column array, correct reads at 70 mV, both modes | all eight columns | every corner | all (project row) | array and generator extracted | CI bc6cecc |
| eight-column array, sense delay (SAE from a kit buf_8 with 60 ps source edges, drawn latches extracted, 10 fF on each DOUT) | 0.922 ns | ss | 1.2 ns (project row) | array and generator extracted | CI bc6cecc |
| forward bias, fast mode | 0.284 V to 0.359 V | every corner, -40 to 105 C | 0.25 to 0.40 V | schematic | CI bc6cecc |
| highest forward bias | 0.371 V | ff, 105 C | 0.40 V | schematic | CI bc6cecc |
| lowest forward bias, reads and supply steps | 0.268 V | ss, -40 C | 0.25 V | schematic | CI bc6cecc |
| well settling | 39.7 ns | sf, -40 C | 100 ns (target 50) | schematic | CI bc6cecc |
| generator current, low power | 0.030 nA | sf, 105 C | 10 nA | schematic | CI bc6cecc |
| model against transistors, sense delay (the fit's reads as the 1 mV row's) | 4.17 % worst | sf, at 27 C (the fit uses -40 and 105 C) | 15 % | model and column extracted | CI bc6cecc |
| model's integration time, fast mode, at 27 C and 1.8 V | 0.453 ns | ss | 0.60 ns (project budget) | model fitted to the column extracted | CI bc6cecc |
| control logic: failed checks, unknown outputs after reset | 0, 0 | - | 0, 0 | RTL with the model, Icarus | CI bc6cecc |
| control logic through the OpenROAD flow: setup, hold slack, routing violations | 0.689 ns, 0.481 ns, 0 | slow and fast corners with 5 % derate | at least 0, at least 0, 0 | routed sky130hd netlist, the slice's control logic | CI bc6cecc |
| DRC, LVS, extraction | pass: hs_column 206.65 um2 (5.00 um wide), hs_outlatch 27.88 um2 (5.00 um wide), hs_columns8 1876.2 um2, hs_wellbias 2247.4 um2 | - | - | layout | CI bc6cecc |

CI bc6cecc is `.ci/run` on a clean clone of commit bc6cecc (2026-12-26) with an empty HOME, held
to two cores (`taskset -c 0,1`), which ran `signoff run` whole on signoff/habsense.toml,
signoff/hs_column.toml and signoff/hs_columns8.toml: SIGNOFF PASS on all three with the locked
limits compared, in 58 min 46 s of wall time and 111.5 CPU-minutes (the CPU time that `.ci/run`
prints). CI f9443d5, the same on the final commit (the documents and one refactor after
bc6cecc), passed in 56 min 30 s with every figure equal; CI e2e1d02, a clean-clone run on 8 cores
after the near-trip bench began to split each delay by stage, passed with every row's worst figure
equal (doc/review.md). Every bench's CPU minutes are in
doc/review.md. Against CI 14f5d31 (commit 14f5d31,
2026-12-25) the SA's tail is 1/0.25 and its pairs are resized (input fingers 2.5/0.25, NMOS latch
4/0.25, lvt PMOS pair 0.7/0.35), the delay line is trimmed and the control's drivers are sized to
their measured loads (doc/notes/sa-tail-choice.md, doc/notes/sa-offset-spend.md,
doc/notes/col-energy-margin.md); three project rows hold the margin: energy_margin (760 fJ),
offset_sigma_150 (7.0 mV over 150 samples, whose first 50 are the locked row's) and
fast_mode_not_slower. The crossing corners (ss at 105 C, fs at -40 C, sf at 105 C, ff at -40 C and
1.98 V, and the generator's resistors against its devices) are in doc/crossings.md: 78 of 78
results met, run on de35967, with the control cells of that time (before the flow's netlist). They were not run
again for the array, the trimmed bitlines or the resized SA. The datasheet (doc/datasheet.md)
gives typical values, the gain of fast mode over low power, the idle current and plots;
doc/review.md answers the design reviews case by case.

What is open stands in signoff/pending. The delay line's bench at fs under mismatch gives 66.96 mV
at mean less three sigma against the 70 mV target (the row is at tt, 97.1 mV, met;
doc/notes/sedelay-fs-mismatch-margin.md). Not built yet: the flash mode (its cell, reference, SAE
timer and rows), the faster output latch with its share row (up to 0.416 ns at 70 mV against the
plan's 0.15 ns, CI e2e1d02), the folded generator layout and the p-well generator; the crossing
corners were not run again and the column script's unused ABBA branch is still there.

The 5 mV stretch row is met on its own 50 samples (4.85 mV) but not over 150 (5.77 mV), so a fresh
50-sample draw misses it more often than not; as a met row it is not in signoff/pending.

## Using the slice

| port | direction | function |
|---|---|---|
| CLK | in | 10 ns cycle, high 5 ns; precharge while low, sense while high |
| RST_N | in | low: well tie on, CSEL latch and MODE register cleared |
| MODE | in | 1 fast (forward-biased well), 0 low power; registered on CLK fall |
| EMA | in | 1 adds 46 to 57 % to the sense-enable delay for extra read margin |
| CSEL | in | pair select of the 2:1 mux: followed while CLK is low, held while CLK is high |
| WLT | in | wordline timing from the row decoder; starts the delay line |
| BL0..BL15, BLB0..BLB15 | inout | bitline pairs, pair 2k and 2k+1 on column k |
| DOUT0..DOUT7 | out | read data, held until the next read resolves; the sense delay figures assume 10 fF on each, so buffer DOUT close to the latch (datasheet, timing rules) |
| SAE | out | sense enable, for the row driver |
| VDD, VSS | supply | 1.62 to 1.98 V |

Hold RST_N low while VDD ramps and release it once the supply has settled. Reset holds FBB_EN low,
so the tie keeps the well at VDD while the generator's reference and the registers are not yet
defined. Before the well decap was referenced to VDD, a release during a 10 ns ramp with MODE at 1
took the forward bias to 0.82 to 0.93 V (the design review's runs, case R3-3); with it, the same
power-up without reset peaked at 0.316 to 0.374 V, under the 0.40 V limit (run no-reset e1c754e,
doc/review.md), but only the power-up with reset is held to the limit in CI.

The row driver must drop the wordline on SAE: WL = row select AND CLK AND NOT SAE. The energy figure
assumes the benches' driver, one kit and3b_4 a row with SAE on its inverted input; a slower one lets
the bitlines fall further (the datasheet's timing rules give its wordline fall). Row select and
WLT must fall early in CLK low, so that DLY is low before CLK rises, because a WLT held into the next
cycle fires its sense enable at once. Change EMA, CSEL and row select early in CLK low: the mux
follows CSEL at once, and its inputs need the rest of the precharge to settle. A read that follows
a switch to fast mode is correct at once and reaches fast-mode speed once the well has settled.

## Commands

You need the SKY130 kit under $PDK_ROOT, ngspice, Magic, Netgen, KLayout, Icarus Verilog, Yosys,
OpenROAD with OpenROAD-flow-scripts ($FLOW_HOME) and `signoff`, the project's sign-off tool, on
PATH. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

- `make sim` runs the slice at the typical corner and prints the pattern written, the bits read in
  each mode and the access time.
- `make test` runs the Python tests and `signoff run` on every configuration in signoff/.
- `make plots` redraws the datasheet's plots from the last `signoff run` (name the run with RUN="...").
- `make layout` draws the three drawn blocks and the eight-column array into build/layout/;
  `make layout-png` redraws the column's and the array's plots, and `make density` prints the
  metal density of each drawn cell.
- `make run-times` gives each bench's run time and CPU minutes in the last `signoff run` of every
  configuration (`.ci/run` prints it, with its own CPU time).
- `make logic` runs the control logic's self-checking bench and reset test in Icarus.
- `make flow` takes rtl/hs_ctrl.sv through the stock OpenROAD flow (sky130hd) and prints its
  slacks and routing violations; the final netlist lands in build/flow/hs_ctrl_final.v and, as
  kit cells in SPICE, in build/flow/hs_ctrl.spice, which ip/hs_ctrl.spice must equal (copy it
  there after a change to the RTL or the flow's settings).
- `make read-plots` runs the energy bench once more at tt with one ammeter a block and draws a
  read's waveforms and its energy by block (doc/img/read_waveforms.png, energy_blocks.png) from the
  cells of a signoff run (CELLS=..., RUN="...").
- `make crossings` runs each bench once at the crossing corners and rewrites doc/crossings.md.
- `make model-sweep` sweeps the model over temperature and supply (doc/img/model_sweep.png,
  doc/model_sweep.csv); `make noise-estimate` prints the SA's input-referred noise estimate.

`.ci/run` installs what these need, runs `make test` and prints signoff/pending.

## Files

| folder | contents |
|---|---|
| ip/ | the IP's blocks, one subcircuit a file, the eight-column array ip/hs_columns8.spice and the slice level ip/hs_slice.spice |
| array/ | bench cells: own 6T bitcell, the weak cell, the lumped 240 rows, a write driver |
| benches/ | ngspice decks; slice.sp and energy.sp are generated by scripts/make_benches.py, regen.sp by scripts/make_regen.py, columns8.sp by scripts/make_columns8.py |
| scripts/ | the offset bisection, the bench generators, the model fit (model_bench.py), the logic bench, the flow script, the slice report, the crossing-corner runner, the run times, the layout density and the datasheet, read and layout plots |
| model/ | hs_sense.sv, the real-number model of the sense column (sense delay against differential, mode, supply and temperature) |
| rtl/ | hs_ctrl.sv, the control logic in synthesisable SystemVerilog |
| flow/ | hs_ctrl.sdc, the control logic's constraints for the OpenROAD flow, and pre_cts.tcl, which keeps the flow from building a clock tree for it |
| signoff/ | the sign-off configurations (habsense.toml for the read path, hs_column.toml for the drawn column, hs_columns8.toml for the eight-column array), the specification's locked limits and the pending list |
| layout/ | Magic scripts that draw the sense column (hs_column.tcl) and the well-bias generator (hs_wellbias.tcl) from the kit's device generators, the output latch (hs_outlatch.tcl) shape by shape, and place eight columns and latches into the array (hs_columns8.tcl) (`make layout`; no GDS is committed) |
| tests/ | Python tests of the scripts, their inputs (tests/cases/), the logic's Icarus benches (tests/logic/) and the planted faults (tests/faults/) |
| doc/ | the datasheet with its plots (doc/img/), the design review (design_review.rst), the review table (review.md), the crossing-corner table (crossings.md) and notes on design failures (doc/notes/) |
