# Slice differential measure had no vector

Symptom: the first slice run at tt gave no value for slice.errors or slice.dv_min_mv. Its log said
"no such vector as v(xs.xcol0.inp,xs.xcol0.inn)" for every read, and every row of the slice went
unmeasured.

Cause: the bench saves the SA inputs of each column as single nodes, and ngspice's `meas ... find`
cannot form the two-node difference of hierarchical names from saved vectors.

Fix: scripts/make_benches.py now measures each input alone when SAE rises (inpN_K, innN_K) and forms
the differential as a parameter. Shown by `signoff sim` of the slice at tt with stand-in delay line and
generator, before the real blocks were in.
