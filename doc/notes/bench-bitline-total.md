# Sense benches carried 270 fF a bitline

Symptom: once the column was simulated extracted, the sense benches printed cbl_ff of about 270 fF
at tt, 8 % over the specification's 250 fF, while the slice printed 248 fF.

Cause: the sense benches' lumped capacitance, 187 fF, had been set against the schematic column.
The extraction adds the column's junctions and wires, and the bitline tracks on metal4 ran about
31 um past their last via, down over the sense amplifier: 8.8 to 11.1 fF of dead metal a line.

Fix: the tracks stop at the mux NMOS's via (3.3 to 3.9 fF of wire a line remains), and the lumped
capacitance is 172 fF in the sense, column and near-trip benches, 191 fF in the delay-line bench
and 197 fF in the slice and energy benches. At tt cbl_ff reads 249.6 to 250.3 fF in sense_fast and
sense_lp, 249.9 fF in the column bench and 250.1 fF in the delay-line bench (`signoff sim ...
--corner tt`). Rows sense_fast_bitline and sense_lp_bitline now hold the sense benches to 250 fF
+- 5 % at every corner and both temperatures.
