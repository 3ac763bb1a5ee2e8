# habsense

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test pytest signoff plots

# slice at tt: pattern written, bits read, access time
sim:
	signoff sim signoff/habsense.toml slice --corner tt
	$(PYTHON) scripts/slice_report.py build/signoff/habsense.sim.slice/spec/slice/tt/run.log

# tests, then signoff on every configuration
test: pytest signoff

pytest:
	$(PYTHON) -m pytest -v tests

signoff:
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

# datasheet plots from the last signoff run (RUN names it in the plots)
RUN ?= signoff run
plots:
	$(PYTHON) scripts/plots.py build/signoff/habsense/spec --label "$(RUN)"
