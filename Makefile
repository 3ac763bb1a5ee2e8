# habsense

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff plots

# slice at tt: pattern written, bits read, access time
sim:
	signoff sim signoff/habsense.toml slice --corner tt
	$(PYTHON) scripts/slice_report.py build/signoff/habsense.sim.slice/spec/slice/tt/run.log

# control logic in Icarus: the self-checking bench and the reset test, in build/logic
.PHONY: logic
logic:
	$(PYTHON) scripts/logic_bench.py

# tests, then the column's layout and signoff on every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

# the flow first: signoff holds ip/hs_ctrl.spice equal to the build/flow/hs_ctrl.spice it writes
signoff: layout flow
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# each bench's run time and CPU minutes in the last signoff run of every configuration
.PHONY: run-times
run-times:
	$(PYTHON) scripts/run_times.py $(patsubst signoff/%.toml,build/signoff/%,$(CONFIGS))

# datasheet plots from the last signoff run (RUN names it in the plots)
RUN ?= signoff run
plots:
	$(PYTHON) scripts/plots.py build/signoff/habsense/spec --label "$(RUN)"

# a read's waveforms and its energy by block (doc/img/read_waveforms.png, doc/img/energy_blocks.png):
# the energy bench once more at tt with one ammeter a block, on the cells of the last signoff run
CELLS ?= build/signoff/habsense/spec/energy/tt/cells.spice
.PHONY: read-plots
read-plots:
	$(PYTHON) scripts/read_plots.py $(CELLS) --label "$(RUN)"

# the control logic through the kit's stock OpenROAD flow (sky130hd): slacks at slow and fast,
# routing violations; final netlist in build/flow/hs_ctrl_final.v and, as kit cells in SPICE,
# build/flow/hs_ctrl.spice (committed as ip/hs_ctrl.spice)
.PHONY: flow
flow:
	$(PYTHON) scripts/flow.py

# sense delay against temperature and supply from the model's defaults: doc/img/model_sweep.png
# and doc/model_sweep.csv (the model's sweep, outside CI)
.PHONY: model-sweep
model-sweep:
	$(PYTHON) scripts/model_sweep.py --label "model/hs_sense.sv defaults"

# the SA's input-referred noise, an estimate from .noise at the start of the integration (tt)
.PHONY: noise-estimate
noise-estimate:
	$(PYTHON) scripts/noise_estimate.py

# every bench once at the crossing corners, outside CI; writes doc/crossings.md (long: start it in the background)
.PHONY: crossings
crossings:
	$(PYTHON) scripts/crossings.py --jobs 2

# layouts from their Magic scripts: build/layout/CELL.gds for each drawn cell, the eight-column
# array last, from the column and latch just drawn
.PHONY: layout layout-png
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := hs_column hs_outlatch hs_wellbias hs_columns8
layout:
	@for cell in $(LAYOUTS); do \
	  rm -f build/layout/$$cell.gds; \
	  magic -dnull -noconsole -rcfile $(MAGICRC) layout/$$cell.tcl </dev/null || exit 1; \
	  test -s build/layout/$$cell.gds || { echo "layout: no build/layout/$$cell.gds"; exit 1; }; \
	done

# metal density of the drawn cells over their outlines (the datasheet's layout section)
.PHONY: density
density: layout
	$(PYTHON) scripts/layout_density.py $(patsubst %,build/layout/%.gds,$(LAYOUTS))

# layout plots for the datasheet: the column (doc/img/layout.png) and the eight-column array
# with its latches (doc/img/layout_array.png)
layout-png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/hs_column.gds doc/img/layout.png
	$(PYTHON_EXE) scripts/layout_png.py build/layout/hs_columns8.gds doc/img/layout_array.png \
	  --width 900 --title "hs_columns8, generated from layout/hs_columns8.tcl"
