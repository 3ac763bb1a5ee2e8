# Column energy per read: attempts

Row energy_per_read (max 800 fJ, aim 760 fJ, tt, fast mode, 10 ns cycle), keeping offset_sigma
(max 8 mV, stretch 5 mV), the sense delay (1.2 / 1.6 ns, target 0.9 ns at the slowest corner) and
the slice rows. Start: 846.3 fJ, 4.12 mV, 0.72 / 0.73 ns (ss, 105 C); split in col-energy-over.md.

Energy figures marked "copy" come from the energy deck run as a plain ngspice deck on a copy of
build/signoff/habsense.sim.energy/spec/energy/tt/ with the cells edited and per-block ammeters
added; the others from `signoff sim signoff/habsense.toml energy --corner tt`. Offset from
`signoff sim signoff/habsense.toml offset --corner tt --samples 50`. Sense delay from
`signoff sim signoff/habsense.toml sense_fast --corner C --at temp=-40,105 --samples 0` and the same
for sense_lp.

| attempt | change | energy_fj | offset sigma | worst sense delay (fast / lp) |
|---|---|---|---|---|
| 1 | input pair 16/0.3 -> 16/0.15 alone | 788.4 (copy) | 4.86 mV | not run |
| 2 | as 1, mux PMOS 1/0.15 -> 1/0.3 | 786.9 | 4.22 mV | 0.658 ns fast at ss, 105 C (only ss run) |
| 3 | as 2, NMOS latch pair 4 -> 3 um, PMOS latch pair 1.5 -> 1 um, OUT reset PMOS 0.84 -> 0.42 um, equaliser 1 -> 0.42 um, output latch NOR PMOS 2 -> 1.5 um (kept) | 750.1 | 4.44 mV | 0.647 / 0.651 ns (ss, 105 C) |

On the copy, from attempt 1's 788.4 fJ, the steps gave 776.2 fJ (mux PMOS, OUT reset and
equaliser), 761.5 fJ (+ NMOS latch pair, offset 4.42 mV), 757.4 fJ (+ PMOS latch pair) and
751.1 fJ (+ output latch). The smaller OUT reset moved charge from the OUT reset to the X reset (through the NMOS latch pair) and
saved only its SAE load. Against the 4.12 mV start, the 96 fJ cost 0.32 mV of offset sigma.

## Offset budget of the kept design

Shares of a 10 mV gate shift at the trip point (the offset deck of scripts/offset.py run outside the benches on
the kept netlist, tt, no mismatch, output latch holding Q = 0, 0.2 mV bisection): input 0.80, NMOS
latch 0.57, PMOS latch 0.02, mux PMOS 0.18, mux NMOS 0.00. The budget is in hs_senseamp's comments.

## Checks of the kept design (attempt 3)

| command (from the project root) | figures |
|---|---|
| `signoff sim signoff/habsense.toml energy --corner tt` | energy_fj 750.1 |
| `signoff sim signoff/habsense.toml offset --corner tt --samples 50` | sigma 4.44 mV, trip -9.28 to +7.71 mV |
| `signoff sim signoff/habsense.toml sense_fast --corner C --at temp=-40,105 --samples 0`, C = tt ss ff sf fs | delay_ns at -40 / 105 C: tt 0.409 / 0.459, ss 0.618 / 0.647, ff 0.305 / 0.354, sf 0.547 / 0.542, fs 0.513 / 0.571 (max 1.2); correct 1 at all ten |
| the same for sense_lp | tt 0.412 / 0.461, ss 0.623 / 0.651, ff 0.307 / 0.355, sf 0.551 / 0.546, fs 0.517 / 0.573 (max 1.6); correct 1 at all ten |
| `signoff sim signoff/habsense.toml sense_fast --corner tt --samples 50` | correct 1 on all 50 samples; delay_ns 0.432 to 0.451 |
| `signoff sim signoff/habsense.toml sense_lp --corner tt --samples 50` | correct 1 on all 50 samples; delay_ns 0.435 to 0.454 |
| `signoff sim signoff/habsense.toml slice --corner tt` | errors 0, access_ns 0.997, dv_min_mv 111.1 (min 70) |
| `signoff sim signoff/habsense.toml slice --corner fs` (with `--out build/signoff/habsense.sim.slice_fs`, run beside the tt run) | errors 0, access_ns 1.329, dv_min_mv 87.9 (min 70) |
| `signoff sim signoff/habsense.toml slice --corner sf --out build/signoff/habsense.sim.slice_sf` | errors 0, access_ns 1.223, dv_min_mv 111.4 (min 70) |
| `signoff sim signoff/habsense.toml wellbias --corner tt` | every row met at -40, 27 and 105 C: fbb_v 0.305 to 0.331 V, fbb_peak_v 0.343 V, settle_ns 33.2, overshoot_pct 0.014, lp_current_na 0.018 |

The smallest slice differential fell from 122 to 111 mV at tt and from 94 to 88 mV at fs, because
the 1/0.3 mux PMOS lags the bitline more. The slice at sf (slowest PMOS, so the
slowest restore after its writes) reads every bit with the 0.42 um equaliser. Not run with this
design: the slice at ss and ff, the wellbias bench at corners other than tt, the drive bench, and the
offset at other corners.
