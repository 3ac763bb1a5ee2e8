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
 | kit cells      |   | current-starved, |
 | PRE_N S0/S1    |   | EMA: 2 settings  |
 | SAE FBB_EN     |   +------------------+
 +--+---+----+----+--> SAE (out, for the row driver)
    |   |    | FBB_EN    +-------------+
    |   |    +---------->| hs_wellbias |--VNW--+-- 8 x 150 fF decap
    |   |                +-------------+       |
    |   |      x8 +----------------------------v-----------------------+
    |   +-------->| hs_column: 2 x hs_precharge, hs_colmux (2:1 TG),   |<-- BL/BLB x 2
    +----SAE----->|            hs_senseamp (PMOS pair on VNW)           |
                  +--------------------------+--------------------------+
                                             | OUTP/OUTN
                                  hs_outlatch (inverters, NOR SR latch) -> DOUT[k]
```

## Results

Every figure below is from the schematic with junction areas and estimated wire loads; no block is
drawn yet, so nothing here is extracted. Each figure names the run that made it.

| figure | value | worst at | limit | netlist | run |
|---|---|---|---|---|---|
| sense delay, fast mode | 0.647 ns | ss, 105 C | 1.2 ns | schematic | CI af09c05 |
| sense delay, low power | 0.651 ns | ss, 105 C | 1.6 ns | schematic | CI af09c05 |
| offset sigma, 50 samples | 4.44 mV | tt | 8 mV (stretch 5) | schematic | CI af09c05 |
| correct reads at 70 mV, both modes | all | every corner, 50 samples at tt | 100 % | schematic | CI af09c05 |
| slice: wrong or unresolved bits | 0 | every corner | 0 | schematic | CI af09c05 |
| read access | 1.488 ns | ss | 4.5 ns | schematic | CI af09c05 |
| least differential at SAE | 87.9 mV | fs | 70 mV | schematic | CI af09c05 |
| energy per read and column | 750.1 fJ | tt | 800 fJ | schematic | CI af09c05 |
| forward bias, fast mode | 0.284 V to 0.358 V | every corner, -40 to 105 C | 0.25 to 0.40 V | schematic | CI af09c05 |
| highest forward bias | 0.370 V (ff, 105 C) | ff, 105 C | 0.40 V | schematic | CI af09c05 |
| well settling | 45.1 ns (ss, 105 C) | ss, 105 C | 100 ns (target 50) | schematic | CI af09c05 |
| follower overshoot | 0.18 % | sf, -40 C | 10 % | schematic | CI af09c05 |
| generator current, low power | 0.029 nA (sf, 105 C) | sf, 105 C | 10 nA | schematic | CI af09c05 |

CI af09c05 is `.ci/run` on a clean clone of commit af09c05 (2026-12-25), which runs `signoff run
signoff/habsense.toml` whole: its verdict was SIGNOFF OPEN, the open items being the rows and parts in
signoff/pending. The datasheet (doc/datasheet.md) gives typical values and plots.

The rows of the specification whose parts are not built yet (model, logic, flow), the layout of
hs_column and the planned faults are listed in signoff/pending with their reasons. doc/review.md
answers the design review finding by finding.

## Using the slice

| port | direction | function |
|---|---|---|
| CLK | in | 10 ns cycle, high 5 ns; precharge while low, sense while high |
| RST_N | in | low: well tie on, CSEL and MODE registers cleared |
| MODE | in | 1 fast (forward-biased well), 0 low power; registered on CLK fall |
| EMA | in | 1 adds about 40 % to the sense-enable delay for extra read margin |
| CSEL | in | pair select of the 2:1 mux, registered on CLK rise |
| WLT | in | wordline timing from the row decoder; starts the delay line |
| BL0..BL15, BLB0..BLB15 | inout | bitline pairs, pair 2k and 2k+1 on column k |
| DOUT0..DOUT7 | out | read data, held until the next read resolves |
| SAE | out | sense enable, for the row driver |
| VDD, VSS | supply | 1.62 to 1.98 V |

Hold RST_N low while VDD ramps and release it once the supply has settled. Reset holds FBB_EN low,
so the tie keeps the well at VDD while the generator's reference and the registers are not yet
defined. Before the well decap was referenced to VDD, a release during a 10 ns ramp with MODE at 1
took the forward bias to 0.82 to 0.93 V; with it, the same power-up without reset peaked at 0.316
to 0.374 V, under the 0.40 V limit (doc/review.md, R3-3), but only the power-up with reset is held
to the limit in CI.

The row driver must drop the wordline on SAE: WL = row select AND CLK AND NOT SAE. Row select and
WLT must fall early in CLK low, so that DLY is low before CLK rises, because a WLT held into the next
cycle fires its sense enable at once. Change EMA, CSEL and row select in CLK low. A read that follows
a switch to fast mode is correct at once and reaches fast-mode speed once the well has settled.

## Commands

You need the SKY130 kit under $PDK_ROOT, ngspice and `signoff`, the project's sign-off tool, on
PATH. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed off.

- `make sim` runs the slice at the typical corner and prints the pattern written, the bits read in
  each mode and the access time.
- `make test` runs the Python tests and `signoff run` on every configuration in signoff/.
- `make plots` redraws the datasheet's plots from the last `signoff run` (name the run with RUN="...").

`.ci/run` installs what these need, runs `make test` and prints signoff/pending.

## Files

| folder | contents |
|---|---|
| ip/ | the IP's blocks, one subcircuit a file, and the slice level ip/hs_slice.spice |
| array/ | bench cells: own 6T bitcell, the weak cell, the lumped 240 rows, a write driver |
| benches/ | ngspice decks; slice.sp and energy.sp are generated by scripts/make_benches.py, regen.sp by scripts/make_regen.py |
| scripts/ | the offset bisection, the bench generators, the slice report, the crossing-corner runner and the datasheet and layout plots |
| signoff/ | the sign-off configurations (habsense.toml for the read path, hs_column.toml for the drawn column), the specification's locked limits and the pending list |
| layout/ | hs_column.tcl, the Magic script that draws the sense column from the kit's device generators (`make layout`; no GDS is committed) |
| tests/ | Python tests of the scripts, their inputs (tests/cases/) and the planted faults (tests/faults/) |
| doc/ | the datasheet with its plots (doc/img/), the design review (design_review.rst), the review table (review.md), the crossing-corner table (crossings.md) and notes on design failures (doc/notes/) |
