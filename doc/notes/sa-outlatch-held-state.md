# Output latch loads the SA outputs by its held state

Symptom: with no mismatch (tt, the deck of scripts/offset.py run as a plain ngspice deck on a copy of the netlist),
the SA trip point was +4.79 mV with the output latch holding Q = 0 and -4.79 mV with Q = 1: an offset
that follows the previous bit.

Cause: hs_outlatch was a NAND set-reset latch with SN = OUTN and RN = OUTP. Each input's gate load
and its Miller charge depend on whether the other input of that NAND (the fed-back Q or QB) is high
or low, so OUTP and OUTN saw unequal loads that swapped with the held bit (mechanism read from the
circuit; only the state dependence itself was simulated).

Fix: an inverter on each SA output feeding a NOR set-reset latch (same ports, same function). Each SA
output now drives one inverter whatever the latch holds; the trip is -0.10 mV with Q = 0 held and
+0.10 mV with Q = 1 held (the bisection step is 0.2 mV), same deck and conditions. Checked with
`signoff sim signoff/habsense.toml sense_fast` and `sense_lp` at every corner and -40/105 C,
50 mismatch samples at tt, and `signoff sim signoff/habsense.toml slice --corner tt` (errors 0).
