# Differential of two hierarchical nodes in a measure

Symptom: `.meas tran dv find v(xcol0.inp,xcol0.inn) when v(sae)=...` failed with "no such vector
as v(xcol0.inp,xcol0.inn)" in the sense benches, although both nodes were saved; every dv figure
read "failed".

Cause: ngspice's measure does not form the two-node form v(a,b) from hierarchical node names.

Fix: write the difference as an expression, `find par('v(xcol0.inp) - v(xcol0.inn)')`; checked in
a short run at tt against the dumped waveforms of both nodes (66.7 mV at that time).
