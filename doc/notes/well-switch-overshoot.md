# Well-bias generator: overshoot on the switch to fast mode

Symptom: fbb_peak_v 0.408 V at ff, -40 C (0.398 to 0.408 V at every ff temperature), limit 0.40 V.
The peak came right after EN rose, about 70 mV above the settled 0.336 V.

Cause: when EN rises the follower's gate X falls through the 230 kohm stack resistor with only the
follower's gate on it, while G, the gate of the pull-up mirror, lags on 85 fF of gate behind
0.15 Mohm. For a few nanoseconds the follower sinks hard with no pull-up, and the well overshoots.

Fix: a 16 um2 lvt PMOS capacitor from X to VDD slows X to the pace of G. The peak at ff, -40 C fell
to 0.357 V and the switch still settles in 36 ns there. The cost is a slower switch at the cold slow
corners (73 ns at ss, 84 ns at sf, both -40 C, limit 100 ns) where the pull-up is only 4 uA.

Later: XCX is gone. It set the switch to fast at 84 ns at sf, -40 C, over the 50 ns target. G now
keeps pace through a stack of half the resistance, and a sink limit in the follower's enable
(XMFEN) keeps the well from following X past its level; peak 0.376 V at ff, 105 C, the worst case
(well-settle-slow.md).
