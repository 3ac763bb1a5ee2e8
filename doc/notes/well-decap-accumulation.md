# Well decap: accumulation capacitance when hot

Symptom: once each column's well decap became a 4/5 PMOS with its gate on VDD, fbb_peak_v read
0.410 V at ff, 105 C (0.396 V at 27 C), over the 0.40 V limit. The peak came on the switch to
fast mode, not on the supply steps. With the NMOS decap the same switch peaked at 0.358 V.

Cause: the PMOS works in accumulation with only VDD - VNW, 0.25 to 0.40 V, across its gate, and
the p+ gate's flat band sits near there when hot. Its capacitance (AC run at 1 MHz, S, D and B
together) falls from about 140 fF cold to 85 to 107 fF at 105 C, against a flat 166 fF for
the 7/3 NMOS in inversion:

| VDD - VNW | tt, 27 C | ff, 105 C | fs, 105 C | sf, -40 C |
|---|---|---|---|---|
| 0 V | 64 fF | 52 fF | 50 fF | 101 fF |
| 0.25 V | 131 fF | 92 fF | 85 fF | 142 fF |
| 0.30 V | 137 fF | 107 fF | 98 fF | 144 fF |
| 0.40 V | 142 fF | 130 fF | 124 fF | 148 fF |

With less well capacitance the follower's sink-limited current slews VNW faster, and the well
follows the follower's gate past its level before the mirror catches up.

Fix: XDECAP at 4/7 (28 um2) restores about 170 fF at the fast level at ff, 105 C. Across all five corners
at -40, 27 and 105 C it gives fbb_peak_v of 0.377 V at most (ff, 105 C), settle_ns of 45.4 ns at
most (sf, -40 C), against the 50 ns target, and fbb_min_v of 0.269 V at least (ss, -40 C). A 4/9
device held the peak to 0.368 V but took 55.3 ns to settle at sf, -40 C. These runs used a copy
of the configuration naming a copy of hs_column with each size.

Correction: the committed column never took the 4/7 device. XDECAP has been 4/5 since it became a
PMOS (commit 55aad07), and the 4/7 runs above were made on copies of the configuration. The
generator changed afterwards (shorter mirror and the G-to-X clamp, well-switch-overshoot-res.md),
and with it the 4/5 decap holds every well row: in CI 688ed5a the highest forward bias was 0.374 V
(ff, 105 C), the lowest 0.268 V (ss, -40 C) and the slowest settling 39.9 ns (sf, -40 C), against
0.40 V, 0.25 V and the 50 ns target. The 0.410 V peak of the symptom belongs to the generator
before that change. hs_column keeps 4/5, and its comment gives these figures.
