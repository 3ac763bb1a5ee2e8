# Sense amplifier: fast mode against low power, attempts

Aim: sense delay in fast mode (VNW forward-biased 0.30 to 0.32 V) 10 % or more under low power at
tt and at the slowest corner (ss, 105 C), keeping the sense, offset, energy, well and slice rows.
Neither attempt came near it; the design is kept as it was (PMOS latch pair 1/0.35 in VNW). Why:
sa-fbb-benefit.md.

Commands, from the project root, with ip/hs_senseamp.spice edited for the attempt and restored after:
- `signoff sim signoff/habsense.toml sense_fast --corner tt --samples 0` and the same for sense_lp
  (the tt figure below is the 27 C run);
- `signoff sim signoff/habsense.toml sense_fast --corner ss --at temp=105 --samples 0` and sense_lp;
- `signoff sim signoff/habsense.toml offset --corner tt --samples 50`;
- `signoff sim signoff/habsense.toml energy --corner tt`.
Each was run with `--out build/signoff/fbb.<attempt>.<bench>`. Gain is (lp - fast) / lp.

| attempt | PMOS latch pair | tt 27 C fast / lp | gain | ss 105 C fast / lp | gain | offset sigma | energy_fj |
|---|---|---|---|---|---|---|---|
| kept | pfet_01v8 1/0.35 | 0.4326 / 0.4351 ns | 0.6 % | 0.6472 / 0.6509 ns | 0.6 % | 4.44 mV | 750.1 |
| 1 | pfet_01v8 2/0.15 | 0.4283 / 0.4302 ns | 0.4 % | 0.6357 / 0.6401 ns | 0.7 % | 4.37 mV | 752.0 |
| 2 | pfet_01v8_lvt 1/0.35 | 0.4309 / 0.4317 ns | 0.2 % | 0.6408 / 0.6425 ns | 0.3 % | 4.31 mV | 752.6 |

The kept row's delays were repeated with the same commands on the restored netlist (the same
figures as the last CI run); its offset and energy are the last recorded ones
(col-energy-attempts.md). Every run read correctly (correct = 1). Attempt 1 was the best of a
sweep outside the benches (sa-fbb-benefit.md): L 0.15 gives the pfet a 0.66 V threshold instead of 0.90 V, so
the pair conducts earlier. Attempt 2 keeps the size and lowers the threshold far more than the well
bias does (model vth 0.28 V against 0.90 V, tt, 27 C): the gain shrinks, so no threshold the well
could give reaches the aim.

Not run on either attempt: the corners other than tt and ss, 105 C, the 50-sample sense runs,
the wellbias and slice benches (neither attempt was kept).
