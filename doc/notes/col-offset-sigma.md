# Sense amplifier offset over the limit

Symptom: `signoff sim signoff/habsense.toml offset --corner tt --samples 10` gave a trip-point sigma
of 9.26 mV (samples from -19.0 to +8.7 mV), over the specification's 8 mV; the budget in the SA's
comments adds to 5.9 mV.

First trace (output latch left at its metastable point, before the offset deck held a bit): with no
mismatch the trip point sat at -6.7 mV, and a 10 mV shift in series with one gate moved it by 4.1 mV
for the input device, 2.0 mV for an NMOS latch device, 1.4 mV for a PMOS latch device, 2.9 mV for a
mux PMOS and 6.6 mV for a mux NMOS. A tail of 1/0.3 with a 2 um mux PMOS gave 9.72 mV over the same
ten samples and 0.71 ns sense delay (ss, 105 C) and was taken back.

Cause, traced again with the output latch holding a bit (the same gate-shift method, tt, no mismatch;
figures in doc/notes/sa-offset-attempts.md): the NMOS latch pair decided, with 0.86 of its gate shift
reaching the trip point against 0.80 for the input device. With the inputs 35 mV under VDD and the
4/0.15 tail pulling the common source to ground, the input devices leave saturation as XN and XP fall,
so the input pair gains little before the NMOS latch pair conducts, and that pair then acts as a
second input pair; its 1.5/0.35 devices (about 6.8 mV sigma(Vt)) gave about 8.3 mV of the 9.4 mV
estimated. The mux PMOS added about 3.3 mV through the kickback recovery; the mux NMOS share was 0.00
once the output latch held a bit. The NAND output latch also shifted the trip by +-4.79 mV with the
held bit (doc/notes/sa-outlatch-held-state.md).

Fix: tail 2/0.3 (current-limited, so the input pair integrates at a small overdrive before the latch
takes over), input pair 16/0.3, NMOS latch pair 4/0.35, mux NMOS 0.42/1, and an inverter + NOR output
latch. `signoff sim signoff/habsense.toml offset --corner tt --samples 50` gives 4.12 mV sigma
(mean -0.49 mV), within the 5 mV stretch; sense delay 0.72 ns worst (ss, 105 C). Attempts and checks:
doc/notes/sa-offset-attempts.md.
