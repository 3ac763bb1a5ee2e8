# Sense bench differential followed the junction capacitance

Symptom: with a fixed 17.5 fC cell stand-in, the differential at the SA inputs as SAE rose spread
from 68.3 mV (fs, 105 C) to 72.4 mV (ff, -40 C), outside 70 +- 2 mV, while cbl_ff stayed within
5 % of 250 fF (244 to 257 fF).

Cause: the rows' access-device junctions and the SA input gate are a fifth of the bitline and move
with the process corner, so a fixed charge gives a differential that moves by the same +-2.5 %.

Fix: the judged reads draw up to 22 uA until their pair differs by 67.5 mV, then stop; the opening
read keeps a fixed 17.5 fC and calibrates cbl_ff. The differential at the SA inputs is then
69.6 to 70.7 mV at every corner and both temperatures (scratch copies of sense_fast and sense_lp
with a stand-in well, all five corners at -40 and 105 C). The 2.9 mV between the set point and the
SA inputs is the SAE edge coupling through the input pair before SAE reaches 10 % of VDD.
