# Well-bias generator: forward bias during the supply ramp

Symptom: fbb_peak_v 0.464 V at tt, -40 C, during the 50 ns supply ramp with EN low (0.38 V at 27 C).

Cause: the tie PMOS conducts only once VDD passes its threshold, and the well's decap in each
column goes to VSS. Until then VNW stays near 0 V, so VDD - VNW follows VDD up to the threshold.

Fix: a 50 um2 PMOS with its gate on VDD and source, drain and well on VNW. It is in accumulation
whenever VDD is above VNW, so it couples the well to the supply from the first millivolts. The
power-up peak is now 0.36 V at sf, -40 C, the worst case, and below 0.33 V elsewhere. A decap to
VDD in place of the columns' decap to VSS would do the same without extra area.
