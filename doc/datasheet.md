# habsense datasheet

Read path of an embedded SRAM macro, SKY130, 1.8 V devices: eight sense columns a slice, each with
precharge and equaliser for two bitline pairs, a 2:1 mux, a StrongARM latch sense amplifier whose
cross-coupled PMOS pair sits in its own n-well (VNW), and a set-reset output latch; shared by the
eight: a well-bias generator that forward-biases VNW in fast mode, a current-starved sense-enable
delay line with two settings (EMA), and the control logic.

**Status of these figures.** All are from the schematic (kit devices with junction areas, estimated
wire loads in hs_slice); no block is drawn, so none is extracted, and the specification judges the
sense rows, the offset and the energy on the extracted core. Each table names its run: **CI af09c05** is
`signoff run signoff/habsense.toml` in `.ci/run` on a clean clone of commit af09c05, 2026-12-25.

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.62 to 1.98 V |
| temperature | -40 to 105 C |
| clock | 10 ns cycle, 5 ns high (the benches' cycle) |
| bitline load | 250 fF a bitline (16 drawn rows and 240 lumped) |

Corners run: tt (1.80 V, 27 C), ss (1.62 V, -40 C, high R and C), ff (1.98 V, 105 C, low R and C),
sf (1.62 V, -40 C), fs (1.62 V, 105 C); sense and well figures also at -40 and 105 C at each corner.

## Characteristics (CI af09c05)

| figure | condition | min | typ (tt) | max | limit | row |
|---|---|---|---|---|---|---|
| sense delay, SAE to DOUT, fast mode | 70 mV at the SA, all corners and both temperature ends | 0.305 ns | 0.433 ns | 0.647 ns | 1.2 ns | sense_delay_fast |
| sense delay, low-power mode | as above | 0.307 ns | 0.435 ns | 0.651 ns | 1.6 ns | sense_delay_lp |
| offset, untrimmed, fast mode | 50 mismatch samples, tt | | mean -0.34 mV, sigma 4.44 mV | | sigma 8 mV (stretch 5) | offset_sigma |
| read access, WL 50 % to DOUT 50 % | 16-column slice, own cells and delay line, fast mode, settled | 0.787 ns | 0.997 ns | 1.488 ns | 4.5 ns | read_access |
| differential at SAE, least of all reads | slice, weak cell included, both modes and EMA settings | 87.9 mV | 111.1 mV | | 70 mV | slice_differential |
| energy per read and column | fast mode, 10 ns cycle, both pairs and 1/8 of shared blocks | | 750.1 fJ | | 800 fJ | energy_per_read |
| forward bias VDD - VNW, fast mode | eight wells, -40 / 27 / 105 C | 0.284 V | 0.321 V | 0.358 V | 0.25 to 0.40 V | well_forward_bias |
| highest forward bias | power-up, switches, eight columns firing | | | 0.370 V (ff, 105 C) | 0.40 V | well_forward_bias_peak |
| well settling, 10 mV | power-up (from the end of the supply ramp), both mode switches | | 24.1 ns | 45.1 ns (ss, 105 C) | 100 ns (target 50 ns) | well_startup, well_startup_target |
| follower overshoot after a 2 uA load step | eight wells | | | 0.18 % | 10 % | well_buffer_stability |
| generator supply current, fast mode | tt, 27 C | | 19.5 uA | | plan: 20 uA | - |
| generator supply current, low power | settled | | | 0.029 nA (sf, 105 C) | 10 nA | well_low_power_current |
| bitline capacitance, measured | slice and sense benches | 245.0 fF | | 260.3 fF | 250 fF +- 5 % (plan) | - |

Fast mode is hardly faster than low power in this design: 0.433 against 0.435 ns at tt (0.6 % quicker), 0.647 against 0.651 ns at ss, 105 C (0.6 %). See doc/notes/sa-fbb-benefit.md.

## Plots

Made by `python3 scripts/plots.py SPEC --label "CI af09c05"` on that run's spec folder (`make plots`
does the same for the last run in build/):

![Sense delay per corner](img/sense_delay.png)

![Forward bias against temperature](img/forward_bias.png)

![Offset trip points](img/offset.png)

## Timing rules for the user

- The row driver drops the wordline on SAE: WL = row select AND CLK AND NOT SAE.
- Row select and WLT fall early in CLK low, so that the delay line's output DLY is low before CLK
  rises; a WLT held into the next cycle fires its sense enable at once.
- Change EMA, CSEL and row select early in CLK low (the benches change them 1 ns after CLK falls).
  The mux follows CSEL while CLK is low and holds it while CLK is high, so its inputs settle during
  the precharge; MODE is registered on CLK fall.
- After a switch from low power to fast mode, reads are correct at once (slice) and reach fast-mode
  speed once the well has settled: 45.1 ns (ss, 105 C) at most, so 5 cycles of 10 ns.
- EMA = 1 adds about 40 % to the sense-enable delay; at EMA 1 in low power the rule
  t_WLT + 1.4 td + 1.8 ns must fit in CLK high (hs_sedelay's comments).
- RST_N low holds the well tied to VDD (FBB_EN = 0) and clears the CSEL latch and the MODE
  register. Hold RST_N low while VDD ramps and release it once the supply has settled.

## Not characterised yet

Extracted figures (no layout); the real-number model and its agreement; the control logic's RTL,
reset test and flow; mismatch at corners other than tt; the corner crossings ss/105, fs/-40,
sf/105 and ff/-40/1.98; noise. signoff/pending lists each.
