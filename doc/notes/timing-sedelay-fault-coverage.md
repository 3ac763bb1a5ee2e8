# Delay-line fault: a wider starving pull-down is not caught

## Symptom
With tests/faults/sedelay_starving_too_wide.patch applied to a copy (XS1 and XS3, the copies of the
cell's pull-down, at W 1.3 um in place of 0.65 um), row sedelay_differential still holds at every
corner. The smallest differential is 80.7 mV at fs, against 90.1 mV without the patch.

| corner | td_ns, clean | td_ns, patched | dv_mv, clean | dv_mv, patched |
|---|---|---|---|---|
| tt | 0.372 | 0.335 | 114.7 | 102.9 |
| ss | 0.549 | 0.492 | 136.3 | 122.5 |
| ff | 0.282 | 0.258 | 104.0 | 94.4 |
| sf | 0.407 | 0.370 | 120.2 | 105.0 |
| fs | 0.506 | 0.449 | 90.1 | 80.7 |

## Cause
The starved fall is set by the series stack, in which the 0.42 um access copy is the narrower
device and works with its source lifted by the pull-down copy below it. Doubling the pull-down copy
alone shortens td by only 9 to 11 %, which costs 9 to 15 mV of differential and leaves 10.7 mV of
margin at fs.

## Fix
None in the design: the fault is not made to catch by weakening anything. The [[fault]] entry is
left out of signoff/habsense.toml until the fault is chosen again. With the whole starving stack
twice as wide (XN1 and XN3 at 0.84 um as well), td falls by 25 to 34 % and the row fails at fs with
60.8 mV (tt 76.2, ss 86.1, ff 72.5, sf 75.1 mV).

## Run
`signoff sim signoff/habsense.toml sedelay --corner tt,ss,ff,sf,fs --samples 0` in a copy of the
project with the patch applied, and again with XN1 and XN3 widened.
