# Well-bias bench: a settling measure with no crossing voided the run

Symptom: the wellbias bench gave no figures at sf, -40 C with a larger well decap ("the measure
t_pu found nothing"), and none at all with powerup_reset=0 ("no such vector as 'vfb_fast'").

Cause: each settling time is the last crossing of a 10 mV band. With the well coupled to VDD,
VDD - VNW stayed under 10 mV through the whole 10 ns ramp, so t_pu had no crossing. Without
reset the well is already at its fast level when EN rises at 150 ns, so t_fast1 had none
either, and fbb_min_v, which starts from t_fast1, could not be formed.

Fix: the bench first takes the largest excursion in each window, and measures the crossing only
if the band was left. Otherwise the settling time is zero (power-up) or the EN edge itself.
