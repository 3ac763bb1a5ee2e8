# Well-bias bench: power-up settling counted the supply ramp

Symptom: settle_powerup_ns read 50.5 to 51.4 ns at every corner and temperature, and did not move
when the generator changed; the first wellbias runs on the new generator still showed 50.5 to 51 ns
while the well itself was within 10 mV of VDD about 1 ns after the supply reached its final value.

Cause: benches/wellbias.sp took t_pu, the last crossing of VDD - VNW = 10 mV, from t = 0, the
start of the 50 ns supply ramp (VDD PWL 0 to vdd at 50 ns), and reported it as the settling time.
The other parts count from their stimulus, the EN edge at 150, 400 and 550 ns. Counted from t = 0
the figure holds the bench's own ramp time: no generator could settle "within 50 ns" on a 50 ns
ramp, and a slower ramp would fail the 100 ns limit with any circuit.

Fix: settle_powerup_ns = max(t_pu - 50 ns, 0), from the end of the ramp, and settle_ns uses it.
The definition is unchanged: within 10 mV of VDD after power-up. What counted before was
50 ns + the true settling: 51.04 ns before and 1.04 ns after at sf, -40 C on one intermediate
generator (the same circuit, run before and after the correction). The power-up peak
(fbb_peak_v, peak_powerup_v) is still taken over the whole ramp.
