# Offset grows when the input pair is written as its fingers

Symptom: with the input pair written as eight 2/0.15 fingers a side (R3-10) and the well taken from
hs_wellbias instead of a source (R3-9), `signoff sim signoff/habsense.toml offset --corner tt
--samples 50` gave 7.37 mV sigma, against 4.44 mV in the last CI run of the 16/0.15 nf 8 device.

Cause: the kit scales each device's threshold mismatch by its own area and by small-geometry
factors (1 + 0.064/L)(1 + 0.25/W)(1 + 0.056/(W L)). One W = 16 device gets the width factor almost
free; eight W = 2 fingers pay 1.125 x 1.187 each. Taking the well from the generator alone moved the
sigma from 4.44 to 5.24 mV (old SA, new bench; the draws differ because the netlist has more
devices), and the fingers took it on to 7.37 mV.

Fix: four fingers of 4/0.15 a side, ABBA with each unit two fingers on one drain: the same gate
area and energy, a width factor of 1.0625 x 1.093. Sigma 5.97 mV with the 2/0.3 tail and 6.17 mV with the kept 1/0.3 tail (50 samples, tt).
The 8 mV limit holds with 25 % to spare; the 5 mV stretch is missed.

Energy, by the energy deck run as a plain ngspice deck (on a copy of the folder that
`signoff sim signoff/habsense.toml energy --corner tt` wrote, with hs_senseamp replaced), tt:

| input pair | tail | PMOS latch | energy_fj | offset sigma (50 samples) |
|---|---|---|---|---|
| 16/0.15 nf 8 | 2/0.3 | pfet 1/0.35 | 750.1 | 5.24 mV (well from the generator) |
| 8 x 2/0.15 | 2/0.3 | pfet 1/0.35 | 750.1 | 7.62 mV |
| 8 x 2/0.15 | 2/0.3 | lvt 1/0.35 | 752.6 | 7.37 mV |
| 7 x 2/0.15 | 2/0.3 | lvt 1/0.35 | 734.6 | not run |
| 6 x 2/0.15 | 2/0.3 | lvt 1/0.35 | 716.4 | not run |
| 4 x 4/0.15 | 2/0.3 | lvt 1/0.35 | 753.4 | 5.97 mV |
| 4 x 4/0.15 | 1.5/0.3 | lvt 1/0.35 | 742.7 | 6.01 mV |
| 4 x 4/0.15 (kept) | 1/0.3 | lvt 1/0.35 | 733.1 | 6.17 mV |

Six or seven 2/0.15 fingers saved energy but cannot be placed as a common centroid in one row of
two-finger units, and raise the sigma further. The tail was narrowed to win back energy margin
before drawing (R3-7): 1/0.3 saves 20 fJ against 2/0.3 and gives a worst sense delay of 0.83 ns
(fast) and 0.83 ns (low power) at ss, 105 C, by `signoff sim signoff/habsense.toml sense_fast
--corner ss --samples 0` and the same for sense_lp. `signoff sim signoff/habsense.toml energy
--corner tt` on the kept netlist gives 733.1 fJ, and the offset bench 6.17 mV sigma.
