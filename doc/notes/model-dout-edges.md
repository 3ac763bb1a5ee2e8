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

The same mixing stood in the datasheet's curve of sense delay against differential, drawn from
the near-trip bench (benches/regen.sp), whose reads of 1, 5, 20 and 70 mV alternated DOUT's edge:
the curve rose from 5 to 20 mV. Fix: scripts/make_regen.py reads each differential with both
edges (the plan that the model bench already used, now shared), row regen_near_trip asks the
1 mV read to resolve with both, and scripts/plots.py draws the slower edge. At tt, -40 C, fast
mode, the bench now gives 0.792 / 0.721 ns (rising / falling) at 1 mV, 0.713 / 0.619 at 5 mV,
0.641 / 0.543 at 20 mV and 0.584 / 0.485 at 70 mV (`signoff sim signoff/habsense.toml regen
--corner tt --samples 0 -j 1` on the working tree after 688ed5a).
