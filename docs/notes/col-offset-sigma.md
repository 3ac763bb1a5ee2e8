# Sense amplifier offset over the limit

Symptom: `signoff sim signoff/habsense.toml offset --corner tt --samples 10` gave a trip-point sigma
of 9.26 mV (samples from -19.0 to +8.7 mV), over the specification's 8 mV; the budget in the SA's
comments adds to 5.9 mV.

Cause, as far as it was traced: with no mismatch the trip point sits at -6.7 mV, and a 10 mV shift
in series with one gate moved it by 4.1 mV for the input device, 2.0 mV for an NMOS latch device,
1.4 mV for a PMOS latch device, 2.9 mV for a mux PMOS and 6.6 mV for a mux NMOS (tt, no mismatch,
the bisection of the offset bench on a copy of the netlist). The 4/0.15 tail pulls XN and XP to
ground within about 100 ps with the inputs near VDD, so the input pair hands the decision to the
latch pairs and to the kickback: SAE pulls both SA inputs about 0.5 V down and the mux devices,
the 0.42/0.15 NMOS among them (about 55 mV threshold sigma), pull them back while the latch decides.
The offset bench also leaves hs_outlatch at its metastable operating point (Q 0.79 V, QB 0.94 V just
before SAE), so the latch falls one way during the decision and loads OUTP and OUTN unequally.

Tried: tail 1/0.3 and mux PMOS 2 um brought the input device's share to 1.1 of its shift, but the
sigma of the same ten samples was 9.72 mV and the slowest sense delay rose from 0.47 to 0.71 ns
(ss, 105 C), so that change was taken back.

Not yet fixed. Next steps: a mux NMOS of about 1/0.3 or none at all, latch pairs at L 0.4 with
twice the width, and a bench that sets hs_outlatch before the search.
