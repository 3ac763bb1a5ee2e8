# Well bias: supply steps and a fast power-up

Symptom: with each column's well decap an NMOS from VNW to VSS (7/3 in inversion), the wellbias
bench's 100 mV supply steps with 1 ns edges moved VDD - VNW outside its band. With the step
down and back at ff, VDD - VNW rose to 0.425 V at 105 C (0.415 V at 27 C) and fell to 0.272 V
at 27 C. With the step up and back at the 1.62 V corners, it fell to 0.217 V at ss, -40 C and
0.225 V at sf, -40 C. The 10 ns power-up ramp with EN low peaked at 0.436 V (ss, -40 C) to 0.478 V
(sf, -40 C), and a power-up with EN already high reached 0.88 V at tt, 27 C and 0.98 V at ff,
-40 C.

Cause: 8 x 170 fF of decap held VNW to VSS against 0.4 pF to VDD in the generator, so on a fast
supply edge VNW stayed where it was and VDD - VNW took the whole step. During a fast ramp the
well lagged the supply in the same way until the tie conducted.

Fix: the column's decap is a PMOS in the SA's own well with its gate on VDD, so the well
follows the supply. With it the supply steps move VDD - VNW by no more than the generator's
own supply dependence (about 90 mV/V): 0.312 to 0.330 V around 0.321 V at tt, 27 C. The 10 ns
ramp with EN low peaks at 14 to 20 mV at ff, sf and tt. A power-up without reset now settles to
the fast level with 8 mV of overshoot at most: 0.321 V at tt, 27 C, 0.339 V at ff, -40 C and
0.359 V at ff, 105 C. The reset rule stands.

The runs were `signoff sim signoff/habsense.toml wellbias --corner C --samples 0` on the
schematic, with a copy of the configuration naming a copy of hs_column for the NMOS decap, and
`--at powerup_reset=0` for the power-up without reset. The 10 ns ramp replaced the former
50 ns one because it is harder: 17.6 mV against 12.1 mV at tt, 27 C with the PMOS decap.
