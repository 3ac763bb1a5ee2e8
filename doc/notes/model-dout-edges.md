# Real-number model: one delay for both DOUT edges

Symptom: the first fit of model/hs_sense.sv (t_int and tau per mode only) missed the transistors by
up to 11.5 % at tt at the judged points (`signoff sim signoff/habsense.toml model --corner tt`,
first version of scripts/model_bench.py). The simulated delays were not monotonic in the
differential: 0.575 ns at 40 mV against 0.701 ns at 20 mV in fast mode.

Cause: every read of the bench flips DOUT, so the differentials alternated DOUT's edge. DOUT rises
through the output latch's stacked PMOS and falls through one NMOS, about 85 ps apart at tt, and
a single curve was fitted across both.

Fix: each differential is read twice, DOUT rising then falling, and the model takes t_int and tau
per mode and per edge (24 parameters, each term linear in temperature and supply). The worst error
is now 1.5 % at tt and 0.98 to 2.52 % over the five corners (CI 1ada7d7).
