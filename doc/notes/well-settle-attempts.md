# Well-bias generator: settling attempts against the 50 ns target

Row well_startup_target: settle_ns <= 50 ns at every corner and at -40, 27 and 105 C, keeping
fbb_v 0.25 to 0.40 V, fbb_peak_v <= 0.40 V, overshoot_pct <= 10, lp_current_na <= 10 and
i_fast_ua <= 20 at tt, 27 C. Every figure below is from
`signoff sim signoff/habsense.toml wellbias --corner C --at temp=T[,T...]` on the schematic.
Attempts 1 and 2 ran before the power-up correction (well-powerup-settle-measure.md), so their
settle_ns held the 50 ns ramp; they are compared on settle_fast_ns, the switch to fast mode.
While designing, the bench carried two extra lines (.save and wrdata of X, G, FD, VNW and the
device currents) for the waveforms quoted below; they are removed and measured nothing.

Start: settle_fast_ns 84.5 ns at sf, -40 C (73.6 at 27 C, 51.6 at 105 C), 32.0 ns at tt, 27 C;
i_fast_ua 12.5 at tt, 27 C. Cause in well-settle-slow.md.

1. Follower scaled 1.5x, reference as it was: XMP W 8 -> 12, XMF W 7 -> 10.5, XCX kept.
   tt 27 C: settle_fast 55.6 ns, switch peak 0.362 V, i_fast 16.9 uA. ff -40 C: 44.8 ns,
   peak 0.391 V. sf -40 C: within 10 mV about 55 ns after EN (from the waveform; the figure line
   was not kept). The tail shortened, but the stronger follower now ran ahead of the mirror and
   the recovery from the dip cost the gain at tt.
2. Reference made fast, no sink limit: XCX removed, stack units l=200 -> 100 with R1 six units
   (k = 7/6), XRB l=250 -> 200, XMP W=12, XMF W=21 (and, by a wiring slip, a PMOS meant as a
   G-to-X capacitor with its gate on X: only a drain junction on G). tt 27 C: 32.2 ns but peak
   0.400 V and i_fast 21.8 uA; ff -40 C: 26.8 ns, peak 0.443 V; sf -40 C: 20.5 ns. X still fell
   past its level before G caught up, and the follower dragged VNW with it. Wired right (gate on
   G, well and source/drain on X, a compensated divider), 48 um2 held the peak at 0.365 V at
   ff, -40 C, but its RC tail gave 58 ns at sf, -40 C; with 36 um2 tt, 27 C took 52 ns. Dropped.
3. As 2 without the capacitor, XMP W=10.5 (current), XMFEN W=0.42 as a sink limit, XMF W=16.
   With L=1.4 and XMF W=21: fs 105 C 80.6 ns (the limit too tight where NMOS is slow and hot),
   ff 105 C peak 0.398 V. With L=1.2 and W=14 the worst was 48.5 ns (ss, 105 C) and fbb_v 0.310 V
   at tt, 27 C; L=1.1 and W=16 (kept) give the table below.

Result, ip/hs_wellbias.spice as committed, bench with the power-up correction, one command per
corner `signoff sim signoff/habsense.toml wellbias --corner C --at temp=-40,27,105`:

| corner | T (C) | fbb_v (V) | fbb_peak_v (V) | settle_ns | powerup / lp / fast (ns) | overshoot_pct | lp_current_na | i_fast_ua |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 0.305 | 0.325 | 13.5 | 0.64 / 2.96 / 13.5 | 0.008 | 0.005 | 17.3 |
| tt | 27 | 0.321 | 0.340 | 25.6 | 0.80 / 3.22 / 25.6 | 0.016 | 0.005 | 19.5 |
| tt | 105 | 0.331 | 0.348 | 33.6 | 0.99 / 3.50 / 33.6 | 0.016 | 0.018 | 21.9 |
| ss | -40 | 0.284 | 0.327 | 36.5 | 0.93 / 3.60 / 36.5 | 0.141 | 0.003 | 10.1 |
| ss | 27 | 0.298 | 0.315 | 40.7 | 1.11 / 3.87 / 40.7 | 0.120 | 0.003 | 12.4 |
| ss | 105 | 0.305 | 0.322 | 45.7 | 1.33 / 4.17 / 45.7 | 0.087 | 0.013 | 14.8 |
| ff | -40 | 0.331 | 0.364 | 16.8 | 0.50 / 2.58 / 16.8 | 0.001 | 0.006 | 26.7 |
| ff | 27 | 0.349 | 0.368 | 11.1 | 0.62 / 2.80 / 11.1 | 0.002 | 0.006 | 28.8 |
| ff | 105 | 0.357 | 0.376 | 26.3 | 0.78 / 3.05 / 26.3 | 0.002 | 0.023 | 31.6 |
| sf | -40 | 0.291 | 0.358 | 40.4 | 1.03 / 3.82 / 40.4 | 0.193 | 0.003 | 9.4 |
| sf | 27 | 0.306 | 0.327 | 39.1 | 1.17 / 4.04 / 39.1 | 0.132 | 0.004 | 12.0 |
| sf | 105 | 0.315 | 0.333 | 39.9 | 1.36 / 4.29 / 39.9 | 0.081 | 0.029 | 14.6 |
| fs | -40 | 0.290 | 0.306 | 26.1 | 0.50 / 2.77 / 26.1 | 0.012 | 0.005 | 17.4 |
| fs | 27 | 0.305 | 0.320 | 35.1 | 0.69 / 3.11 / 35.1 | 0.020 | 0.004 | 19.7 |
| fs | 105 | 0.305 | 0.319 | 42.1 | 0.91 / 3.42 / 42.1 | 0.016 | 0.012 | 23.5 |

Worst settle_ns 45.7 ns (ss, 105 C). i_fast_ua 19.5 at tt, 27 C is 0.5 uA under its budget.
Against the plan's fbb_v budget: the slope at tt is now +0.18 mV/K (-40 to 105 C), outside the
0 to -0.6 mV/K target, and ff, 27 C is 28 mV above tt, 27 C (budget +-25 mV). With the former
narrow follower and k = 1.25 tt read 0.320, 0.321 and 0.316 V at -40, 27 and 105 C; its ff
spread was not run here. Every limit row is met.
