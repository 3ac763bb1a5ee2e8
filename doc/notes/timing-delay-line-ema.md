# Delay line: EMA device width and transmission-gate size

## Symptom
A parallel starving device of W 0.3 um for EMA stopped the run ("could not find a valid modelname").
With an EMA capacitor behind a 0.42 um transmission gate, 8 fF and then 20 fF gave only 23 % and
31 % more delay at tt; a 0.84 um gate with 20 fF then gave 56 to 78 %.

## Cause
nfet_01v8 has no bin below W 0.36 um. The small transmission gate's resistance hid most of the
capacitor within the fall time of the starved node.

## Fix
EMA adds a 10 fF MOS capacitor through a 0.84 um transmission gate on each starved node, which keeps
the starved stack a copy of the cell's read stack in both settings: 39 to 49 % more delay over the
five corners.

## Run
`signoff sim /tmp/hs-timing/timing.toml sedel --corner X` at the five corners, reading ema_ratio.
