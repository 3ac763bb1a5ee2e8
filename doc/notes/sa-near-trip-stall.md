# Sense amplifier stalls near the trip point

Symptom: at ss, -40 C, 1.62 V with 0.1 mV at the SA inputs, OUTP and OUTN sat at 0.70 and 0.58 V
2 ns after SAE in low-power mode and DOUT kept its old bit for the whole 3.3 ns SAE window (the
near-trip bench, benches/regen.sp from scripts/make_regen.py, with its 1 mV reads edited to
0.1 mV, run as a plain ngspice deck on a copy of the folder that
`signoff sim signoff/habsense.toml regen --corner ss --samples 0` wrote). In fast mode the same read
took 2.9 ns.

Cause: once the tail has pulled XN and XP to ground, both outputs fall together until the NMOS
latch devices' gates, at about 0.65 V, are near their threshold. The standard 1/0.35 PMOS latch pair
(|Vth| 0.9 V at tt, higher cold and slow) is still off there, so the only positive feedback left is
the NMOS pair in weak inversion, and the outputs part at a few mV/ns.

Fix: the PMOS latch pair is now pfet_01v8_lvt 1/0.35, which conducts at that point in both modes
and closes a loop with gain above one. The same 0.1 mV read resolves in 1.01 ns (fast) and 1.05 ns
(low power) at ss, -40 C. The row regen_near_trip holds a 1 mV read to the right DOUT inside its
window at every corner and at both temperature ends. With the final sizes (sa-fingers-offset.md)
`signoff sim signoff/habsense.toml regen --corner C --samples 0` gives 1 mV reads of 1.01 / 1.04 ns
(fast / low power) at ss, -40 C and 1.12 / 1.14 ns at ss, 105 C, the slowest of the five corners.

The lvt pair costs 2.5 fJ a read (energy deck outside the bench, tt) and moved neither the 70 mV sense
delay nor the offset beyond the sampling spread (7.37 mV with it against 7.62 mV without, eight
2/0.15 input fingers, 50 samples).
