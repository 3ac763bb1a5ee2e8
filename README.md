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
made it.

| figure | value | worst at | limit | netlist | run |
|---|---|---|---|---|---|
| sense delay, fast mode | 0.988 ns | ss, 105 C | 1.2 ns | column extracted | CI 14f5d31 |
| sense delay, low power | 0.992 ns | ss, 105 C | 1.6 ns | column extracted | CI 14f5d31 |
| offset sigma, 50 samples | 7.10 mV (mean -0.92 mV) | tt | 8 mV (stretch 5, missed) | column extracted | CI 14f5d31 |
| correct reads at 70 mV, both modes | all | every corner, 50 samples at tt | 100 % | column extracted | CI 14f5d31 |
| 1 mV read right inside the SAE window, both modes, both DOUT edges | all | every corner, -40 and 105 C | all | column extracted | CI 14f5d31 |
| energy per read and column | 795.4 fJ | tt | 800 fJ | column extracted | CI 14f5d31 |
| read access | 1.725 ns | ss | 4.5 ns | column extracted | CI 14f5d31 |
| slice: wrong or unresolved bits | 0 | every corner | 0 | column extracted | CI 14f5d31 |
| least differential at SAE, slice | 85.3 mV | fs | 70 mV | column extracted | CI 14f5d31 |
| differential at SAE, delay-line bench | 88.8 mV (fs); 102.5 mV at 3 sigma over 50 samples (tt) | fs | 70 mV | column extracted | CI 14f5d31 |
| bitline total, sense benches | 243.8 to 256.4 fF | fs, 105 C | 237.5 to 262.5 fF (project row) | column extracted | CI 14f5d31 |
| column alone, correct read at 70 mV on 250 fF | all | every corner | all | column, generator and output latch extracted | CI 14f5d31 |
| eight-column array, correct reads at 70 mV, both modes | all eight columns | every corner | all (project row) | array and generator extracted | CI 14f5d31 |
| eight-column array, sense delay | 0.999 ns | ss | 1.2 ns (project row) | array and generator extracted | CI 14f5d31 |
| forward bias, fast mode | 0.284 V to 0.359 V | every corner, -40 to 105 C | 0.25 to 0.40 V | schematic | CI 14f5d31 |
| highest forward bias | 0.374 V | ff, 105 C | 0.40 V | schematic | CI 14f5d31 |
| lowest forward bias, reads and supply steps | 0.268 V | ss, -40 C | 0.25 V | schematic | CI 14f5d31 |
| well settling | 40.0 ns | sf, -40 C | 100 ns (target 50) | schematic | CI 14f5d31 |
| generator current, low power | 0.030 nA | sf, 105 C | 10 nA | schematic | CI 14f5d31 |
| model against transistors, sense delay | 2.77 % worst | sf, at 27 C (the fit uses -40 and 105 C) | 15 % | model and column extracted | CI 14f5d31 |
| model's integration time, fast mode, at 27 C and 1.8 V | 0.527 ns | ss | 0.60 ns (project budget) | model fitted to the column extracted | CI 14f5d31 |
| control logic: failed checks, unknown outputs after reset | 0, 0 | - | 0, 0 | RTL with the model, Icarus | CI 14f5d31 |
| control logic through the OpenROAD flow: setup, hold slack, routing violations | 0.524 ns, 0.467 ns, 0 | slow and fast corners with 5 % derate | at least 0, at least 0, 0 | routed sky130hd netlist, the slice's control logic | CI 14f5d31 |
| DRC, LVS, extraction | pass: hs_column 213.15 um2 (5.00 um wide), hs_outlatch 27.88 um2 (5.00 um wide), hs_columns8 1928.2 um2, hs_wellbias 2247.4 um2 | - | - | layout | CI 14f5d31 |

CI 14f5d31 is `.ci/run` on a clean clone of commit 14f5d31 (2026-12-25) with an empty HOME, which
ran `signoff run` whole on signoff/habsense.toml, signoff/hs_column.toml and
signoff/hs_columns8.toml: SIGNOFF PASS on all three with the locked limits compared, in 19 minutes
on 8 cores and 117.7 CPU-minutes in all (the CPU time that `.ci/run` prints); held to two cores,
the same run took 54 minutes (CI 7900183 in doc/review.md). Every bench's CPU minutes are in
doc/review.md. Against the earlier runs (CI 688ed5a, CI c407abe) the sense benches'
bitlines are trimmed to 250 fF with the extracted column, the bitline tracks stop at their last
via, and the well generator's mismatch row runs on a short deck of its own; the figures moved by
a few picoseconds and millivolts. The crossing corners (ss at 105 C, fs at -40 C, sf at 105 C,
ff at -40 C and 1.98 V, and the generator's resistors against its devices) are in
doc/crossings.md: 78 of 78 results met, run on de35967 with the hand-placed control cells of that
time. They were not run again for the array or the trimmed bitlines. The datasheet
(doc/datasheet.md) gives typical values and plots; doc/review.md answers the design reviews case
by case.

What is open stands in signoff/pending: the offset stretch row, 7.10 mV against 5 mV (CI 14f5d31;
the 8 mV limit is met), after the attempts of doc/notes/sa-offset-attempts.md.

## Using the slice

| port | direction | function |
|---|---|---|
| CLK | in | 10 ns cycle, high 5 ns; precharge while low, sense while high |
| RST_N | in | low: well tie on, CSEL latch and MODE register cleared |
| MODE | in | 1 fast (forward-biased well), 0 low power; registered on CLK fall |
| EMA | in | 1 adds about 40 % to the sense-enable delay for extra read margin |
| CSEL | in | pair select of the 2:1 mux: followed while CLK is low, held while CLK is high |
| WLT | in | wordline timing from the row decoder; starts the delay line |
| BL0..BL15, BLB0..BLB15 | inout | bitline pairs, pair 2k and 2k+1 on column k |
| DOUT0..DOUT7 | out | read data, held until the next read resolves |
| SAE | out | sense enable, for the row driver |
| VDD, VSS | supply | 1.62 to 1.98 V |

Hold RST_N low while VDD ramps and release it once the supply has settled. Reset holds FBB_EN low,
so the tie keeps the well at VDD while the generator's reference and the registers are not yet
defined. Before the well decap was referenced to VDD, a release during a 10 ns ramp with MODE at 1
took the forward bias to 0.82 to 0.93 V (the design review's runs, case R3-3); with it, the same
power-up without reset peaked at 0.316 to 0.374 V, under the 0.40 V limit (run no-reset e1c754e,
doc/review.md), but only the power-up with reset is held to the limit in CI.

The row driver must drop the wordline on SAE: WL = row select AND CLK AND NOT SAE. Row select and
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
