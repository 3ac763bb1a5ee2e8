# Well-bias generator: slow settling to the fast level

Symptom: settle_ns 84.5 ns at sf, -40 C (73.6 ns at 27 C), against the plan's 50 ns; the switch
to fast mode was the slow part (settle_fast_ns), while settle_powerup_ns read 50.5 to 51.4 ns at
every corner (the bench's ramp, see well-powerup-settle-measure.md). At sf, -40 C even fbb_v, taken
85 ns after EN rose, was 8 mV short of the settled level (0.3116 against 0.3199 V).

Cause: two slow pieces in series. First the reference: X fell at the stack bias (about 2.4 uA at sf,
-40 C, 1.62 V) into the 16 um2 capacitor XCX that had been added to pace X to the mirror gate G
(well-switch-overshoot.md), so X and G took about 40 ns. Then the follower: about 3 uA in XMF
(W=7, moderately inverted) gave a tail time constant C_VNW/gm of 29 ns on about 1.9 pF of well
load, so the last 70 mV took another 45 ns. Scaling the follower's current alone made the tail
faster but, with G still behind X, let the follower pull VNW 40 mV past its level at tt (up to
100 mV at ff once XCX was gone), and the recovery from below cost as much as was saved.

Fix (ip/hs_wellbias.spice): the stack in units of half the length, so G keeps pace with X without
XCX, which is gone; XMP 5.25x XMM by width; XMF W=16 near weak inversion for gm per uA, with
k = 7/6 (R1 six units) for its lower |Vgs|; and XMFEN made a sink limit (W=0.42, L=1.1), so the
well slews at 18 to 32 mV/ns and no longer follows X's brief overshoot. Worst settle_ns is now
45.7 ns (ss, 105 C), every corner and temperature in doc/notes/well-settle-attempts.md.
