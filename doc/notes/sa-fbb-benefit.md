# Sense amplifier: fast mode barely faster than low power

Symptom: forward-biasing VNW (0.32 V at tt, 27 C) saves 0.6 % of the sense delay: sense_fast
0.4326 ns against sense_lp 0.4351 ns at tt, 27 C, and 0.6472 against 0.6509 ns at ss, 105 C
(`signoff sim signoff/habsense.toml sense_fast --corner tt --samples 0`, `... --corner ss
--at temp=105 --samples 0`, and the same for sense_lp). The plan expects the bias to shorten
regeneration.

## Where the delay goes

Column 0, the read in which OUTN falls and DOUT rises (the slower one), times after SAE 50 %:

| phase | tt 27 C fast / lp | ss 105 C fast / lp |
|---|---|---|
| integration: until the falling output is 0.1 V under VDD | 107 / 106 ps | 176 / 175 ps |
| regeneration: on to VDD/2 (the output latch's input) | 84 / 85 ps | 132 / 133 ps |
| output latch: OUT at VDD/2 to DOUT at VDD/2 | 244 / 246 ps | 339 / 343 ps |
| SAE to DOUT | 435 / 437 ps | 647 / 651 ps |

The falling output goes down through the NMOS latch device, the input pair and the tail. The
PMOS pair can help only by pulling the other output back up, and its device on that side turns
on only once the falling output is |Vtp| under VDD. The model's |Vth| of the 1/0.35 pfet_01v8 at
|Vds| = VDD/2 is 0.90 V at tt, 27 C and 0.81 V with 0.32 V of forward bias. At ss, 105 C, 1.62 V
it is 0.785 V, and 0.696 V with 0.30 V of bias. So without the bias the pair turns on at, or just
before, the moment the falling output crosses VDD/2, where the output latch takes over. The bias
brings that moment forward by 12 ps at tt and about 20 ps at ss, inside a phase whose slope the
NMOS already sets.

Meanwhile the other output dips 0.55 to 0.7 V with its partner before the two part. The pair's
device on the falling side, gated by that dipping output, turns on too and fights the fall. Bound:
with the pair's gates tied to VDD (pair off), fast mode reads in 0.4351 ns at tt and 0.6481 ns at
ss, 105 C, against 0.4346 and 0.6474 ns with it. As sized, the whole pair is worth under 1 ps.

## Sizes tried

All plain ngspice runs, from the deck that `signoff sim` wrote for sense_fast at tt
(build/signoff/habsense.sim.sense_fast/spec/sense_fast/tt/run.sp), copied with hs_senseamp edited.
VEN was set to 0 for low power; for ss, 105 C the corner lines, `.temp` and vdd (1.62 V) were edited.
Each ran with `ngspice -b -r`, and delay_ns was taken from the raw file. These hand decks read
within 2 ps of signoff's runs. Worst sense delay, fast / lp, tt 27 C:

| PMOS latch pair (NMOS latch 3/0.35 unless stated) | fast | lp |
|---|---|---|
| 1/0.35 (kept) | 0.4346 | 0.4372 |
| 2/0.35 | 0.4399 | 0.4414 |
| 4/0.35 | 0.4579 | 0.4558 |
| 1/0.15 | 0.4297 | 0.4295 |
| 2/0.15 | 0.4273 | 0.4317 |
| 3/0.15 | 0.4345 | 0.4362 |
| 4/0.15 | 0.4405 | 0.4415 |
| lvt 1/0.35 | 0.4325 | 0.4334 |
| lvt 2/0.35 | 0.4404 | 0.4401 |
| 2/0.15 with NMOS latch 2/0.35 | 0.4230 | 0.4245 |
| 4/0.15 with NMOS latch 1.5/0.35 | 0.4464 | 0.4458 |

A larger pair loads the outputs and fights the common fall, and is slower in both modes (fast
mode is even the slower one at 4/0.35). A lower threshold acts the same way. No size gives more
than 1 % (2/0.15: 0.4273 / 0.4317 ns outside the bench, 0.4 % in signoff's run). Attempts:
sa-fbb-attempts.md.

## Cause

In this StrongARM the falling output decides the read, and it falls through NMOS devices. Most of
the delay is integration and the output latch (80 % at tt), where the bias does nothing. The pair
conducts only in the last part of a regeneration that the NMOS latch already carries. The
reference thesis's gain (about 11 %, section 4) came from biasing the pull-down NMOS latch
devices, not the PMOS pair.

## Fix

None in hs_senseamp: the design is kept as it was. The largest PMOS lever on the path is the
output latch: with all its PMOS in VNW (tried on a copy, with a VNW port added to
hs_outlatch), fast mode read 0.4194 against 0.4366 ns at tt (3.9 %), and 0.6226 against 0.6502 ns
at ss, 105 C (4.2 %). That is still short of 10 %. It would need a new port on hs_outlatch, and
the generator would carry eight more wells. A 10 % gain needs a plan change: forward bias on the
NMOS latch pair (an isolated p-well in deep n-well), or a sense amplifier whose regenerating
devices are the biased ones.
