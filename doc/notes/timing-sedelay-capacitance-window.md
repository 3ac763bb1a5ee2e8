# Delay-line bench: bitline capacitance read high

## Symptom
Once the sedelay bench read pair 1 before the weak cell, so that the mux switches as the weak read
starts, cbl_ff rose from 251.9 to 269.9 fF at ss and to 270.0 fF at fs, past the 262.5 fF that
250 fF +- 5 % allows, while tt moved only from 251.8 to 255.9 fF.

## Cause
The 20 uA pulse on BL1 started 0.5 ns after the CLK rise, as in the slice. CSEL is registered on
that rise, and S1_N crosses VDD/2 0.47 ns after it at tt, 0.52 ns at fs and 0.76 ns at ss, so S1_N
rose and S1 fell inside the pulse. Their overlap capacitance on the mux devices put charge back onto BL1, and
the 1.1 ns step read 74.1 mV in place of 79.5 mV.

## Fix
The pulse starts 1.3 ns after the CLK rise (13.3 ns), once the mux and the wordline have settled, and
the drift is read before CLK falls. cbl_ff is now 244.8 to 256.2 fF over the five corners, with the
lumped capacitance at 195 fF so that tt reads 250.1 fF.

## Run
`signoff sim signoff/habsense.toml sedelay --corner tt,ss,ff,sf,fs --samples 0`, reading vcbl1 to
vcbl3 and cbl_ff.
