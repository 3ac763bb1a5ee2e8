# Weak bitcell: channel length and threshold shift

## Symptom
Lengthening the read path of the weak cell did little at first: access 0.15 to 0.25 um cut the
read current by only 11 % at tt (131.6 to 117.4 uA), far from the 32 % that the 4.5-sigma low asks for.
An instance value for the kit's threshold term (swx_vth) was accepted without a message and left
the current unchanged to the last digit, so a threshold shift per instance is not available.

## Cause
The nfet_01v8 bins make the current nearly flat in L between 0.2 and 0.35 um. The threshold term is a
parameter inside the kit's subcircuit, and an instance value does not reach it.

## Fix
The read path is lengthened further (access 0.45 um, pull-down 0.25 um) and sized at fs, where the
delay line is set: 0.58 of nominal against 0.57 for 4.5 sigma. It is weaker than 4.5 sigma at tt, sf
and ff and reaches about 3.5 sigma at ss. Sigma comes from 40 fixed-seed samples of the cell read current.

## Run
`signoff sim /tmp/hs-timing/timing.toml lsweep --corner tt|fs|ff|ss|sf` (length sweep) and
`icell --samples 40` at each corner.
