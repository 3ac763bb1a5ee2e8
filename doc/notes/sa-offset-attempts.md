# Sense amplifier offset: attempts

Row offset_sigma (max 8 mV, stretch 5 mV, 50 mismatch samples at tt, fast mode). Each attempt was run
with `signoff sim signoff/habsense.toml offset --corner tt --samples 50` from the project root. The mean
comes from the 50 `trip_mv` lines of build/signoff/habsense.sim.offset/spec/offset/tt_sample_*/command.log,
gathered into one file and read with `python3 scripts/offset.py stats FILE`.

Starting point: 9.26 mV sigma over 10 samples (doc/notes/col-offset-sigma.md), tail 4/0.15, input
pair 8/0.3, NMOS latch pair 1.5/0.35, mux NMOS 0.42/0.15, NAND output latch; sense delay 0.47 ns worst.

| attempt | change | mean | sigma | range | worst sense delay (fast / lp) |
|---|---|---|---|---|---|
| 1 | inverter + NOR output latch; tail 1/0.3; input pair 16/0.3; NMOS latch pair 4/0.35; mux NMOS 0.42/1 | -0.46 mV | 3.87 mV | -7.71 to +7.71 mV | 0.98 / 0.99 ns (ss, 105 C) |
| 2 | as 1, tail 2/0.3 (kept) | -0.49 mV | 4.12 mV | -8.30 to +8.30 mV | 0.72 / 0.73 ns (ss, 105 C) |

The delays come from `signoff sim signoff/habsense.toml sense_fast --corner C --at temp=-40,105 --samples 0`
and the same for sense_lp, C in tt ss ff sf fs. Attempt 2 gives up 0.25 mV of sigma for 0.26 ns of
sense delay, and meets the architecture's 0.9 ns target at the slowest corner, which attempt 1 missed.

## How the sizes were chosen

Before the attempts, each candidate was judged by the share of a gate shift that reaches the trip point:
the deck that scripts/offset.py writes, run as a plain ngspice deck on a copy of the netlist, tt, no
mismatch, the output latch holding Q = 0, with a 10 mV source in series with one gate, and the same
bisection (0.2 mV step). Shares (trip shift over 10 mV):

| design | input | NMOS latch | PMOS latch | mux PMOS | mux NMOS |
|---|---|---|---|---|---|
| starting point | 0.80 | 0.86 | 0.06 | 0.16 | 0.00 |
| NOR output latch only | 0.80 | 0.80 | 0.06 | 0.16 | 0.00 |
| + tail 1/0.3 | 0.86 | 0.66 | 0.04 | 0.12 | 0.00 |
| + NMOS latch 4/0.35 | 0.86 | 0.78 | 0.04 | 0.12 | - |
| tail 1/0.3, NMOS latch 3/0.5 | 0.86 | 1.02 | 0.08 | 0.12 | - |
| + input 16/0.3 (attempt 1) | 0.84 | 0.57 | 0.02 | 0.12 | 0.00 |
| tail 2/0.3 (attempt 2, final) | 0.82 | 0.55 | 0.02 | 0.16 | 0.00 |
| final with mux PMOS 2/0.15 | 0.84 | 0.76 | 0.04 | 0.12 | - |

Times sqrt(2) times each device's sigma(Vt), the starting point gives 9.4 mV (the NMOS latch pair
alone 8.3 mV), close to the 9.26 mV measured. A tail of 0.5/0.5 left the read unresolved 2.5 ns after
SAE and was dropped. Final budget: hs_senseamp's comments.

## Checks of the final design (attempt 2)

Run on the final netlist, after the input devices' source perimeter was corrected from 23.2 to
22.9 um (the offset run repeated on it gave the same 4.12 mV sigma and -0.49 mV mean).

| command (from the project root) | figures |
|---|---|
| `signoff sim signoff/habsense.toml sense_fast --corner C --at temp=-40,105 --samples 0`, C = tt ss ff sf fs | delay_ns at -40 / 105 C: tt 0.435 / 0.514, ss 0.652 / 0.720, ff 0.325 / 0.397, sf 0.569 / 0.604, fs 0.556 / 0.643 (max 1.2); correct 1 at all ten |
| the same for sense_lp | tt 0.440 / 0.517, ss 0.660 / 0.726, ff 0.327 / 0.400, sf 0.575 / 0.609, fs 0.562 / 0.647 (max 1.6); correct 1 at all ten |
| `signoff sim signoff/habsense.toml sense_fast --corner tt --samples 50` | correct 1 on all 50 samples; delay_ns 0.474 to 0.491 |
| `signoff sim signoff/habsense.toml sense_lp --corner tt --samples 50` | correct 1 on all 50 samples; delay_ns 0.477 to 0.494 |
| `signoff sim signoff/habsense.toml slice --corner tt` | errors 0, access_ns 1.042, dv_min_mv 122.2 (min 70) |

Not run with this design: the energy, wellbias and drive benches, and the offset at corners other
than tt (the row is at tt only).

## Later resize for energy

The energy row later took the input pair to 16/0.15, the NMOS latch pair to 3/0.35, the PMOS latch
pair to 1/0.35 and the mux PMOS to 1/0.3; `signoff sim signoff/habsense.toml offset --corner tt
--samples 50` then gave 4.44 mV sigma. Attempts, shares and checks: doc/notes/col-energy-attempts.md.

## PMOS latch pair tried for the well bias

To make fast mode faster, the PMOS latch pair was tried at 2/0.15 (offset sigma 4.37 mV) and as
pfet_01v8_lvt 1/0.35 (4.31 mV), with `signoff sim signoff/habsense.toml offset --corner tt
--samples 50`. Neither was kept: the sense delay gain stayed under 1 % (doc/notes/sa-fbb-attempts.md).
