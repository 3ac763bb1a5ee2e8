# Well-bias generator: overshoot with high resistors at ff

Symptom: at the crossing ff_res_high (ff devices, 1.98 V, resistors and capacitors high) the well's
peak forward bias after EN rises was 0.434 V at 105 C, over the 0.40 V limit of
well_forward_bias_peak (doc/crossings.md as committed with 56db646, generator of that commit). Every
other crossing held the peak under 0.39 V.

Cause: when EN rises, X (the follower's gate) falls through the stack resistor at once, while G, the
gate of the pull-up mirror XMM/XMP, follows only through the string R1 || R2. High resistors make G's
RC longer, but leave the pace of X set by the follower's small gate, so for a few nanoseconds the
follower sinks with the pull-up still off and the well is pulled past its level. Fast devices make
the follower's sink stronger; heat lowers the thresholds and moves the level itself up.

Fix, two parts in ip/hs_wellbias.spice:
- XMM and XMP at L=0.75 instead of 1 (widths scaled with it): G carries about 7 um2 of gate instead
  of 12.5, so its RC is shorter. The shorter lvt channel lowers |Vgs(XMM)|; the follower XMF at
  W=19 instead of 16 gives that back.
- XMCL, a small lvt PMOS diode-connected on X with its source on G: once G - X passes its threshold
  it carries charge from G to X, so G catches up and X stops short. Settled, G - X is one unit of
  seven of the string (about 0.1 V), below its threshold, so it draws almost nothing there; in low
  power X and G are both parked at VDD.

Checks after the fix (`python3 scripts/crossings.py --bench wellbias --corner ff_res_high --corner
ff_cold`, this generator): ff_res_high peak 0.361 V (worst at 27 C), least 0.303 V, settled
0.339 V at 105 C, start-up 19.1 ns at -40 C, low-power current 0.023 nA; ff_cold peak 0.341 V. The
full crossing table and the locked corners were rerun afterwards: doc/crossings.md and the CI run.
The figures of each part alone were not kept.
