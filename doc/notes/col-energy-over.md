# Column energy per read over the limit

Symptom: `signoff sim signoff/habsense.toml energy --corner tt` gave 846.3 fJ per read and column,
over the specification's 800 fJ. It had been 696.9 fJ before the SA was resized for the offset row
and the well-bias generator's fast-mode current rose from 12.5 to 19.5 uA.

Cause: the energy deck was run as a plain ngspice deck (`set num_threads=1`) on a copy of the run folder
with a zero-volt ammeter in front of every block's supply, every cell of hs_ctrl, each precharge,
the mux well, and the SA's three groups of reset and latch PMOS. Over the measured cycle (tt, one
column plus one eighth of the shared blocks):

| term | fJ |
|---|---|
| two precharges (both muxed pairs, about 360 mV swing each) | 333 |
| SA reset of XN, XP and the tail node | 181 |
| SA reset of OUTP and OUTN | 91 |
| SA PMOS latch pair | 26 |
| output latch (72 when DOUT flips, 38 when it holds) | 55 |
| PRE_N driver, one eighth | 51 |
| SAE gate and driver, one eighth | 47 |
| well-bias generator, one eighth | 44 |
| delay line, one eighth | 15 |
| registers, one eighth | 4 |

The XN and XP term grew with the 16/0.3 input pair: each read its channel charge (about 40 fF of
gate at 1.1 V overdrive) and the X and tail node charge are drawn again from VDD through the reset
devices. The kickback on the selected bitlines is returned when SAE falls, so both precharges draw
the same. The bitline swing is set by the delay line and the row driver, not by the column.

Fix: input pair 16/0.15 (half the gate, same W/L gain), mux PMOS 1/0.3 to win back the offset,
NMOS latch pair 3/0.35, PMOS latch pair 1/0.35, OUT reset PMOS 0.42 um, equaliser 0.42 um, output
latch NOR PMOS 1.5 um. The energy bench gives 750.1 fJ, offset sigma 4.44 mV (stretch 5 mV kept),
worst sense delay 0.65 ns (ss, 105 C). Attempts and checks: doc/notes/col-energy-attempts.md.

Dropped: the XN and XP reset PMOS removed (X then precharges only to VDD less a threshold through
the NMOS latch pair) saved 44 fJ on the same copy run outside the benches, but XN and XP started a read 38 mV
apart, set by the previous result, so the decision would depend on the bit read before.
