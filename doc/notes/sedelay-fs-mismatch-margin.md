# The delay line's trim spent the mismatch margin at fs

Symptom: after the delay line was trimmed for the energy row (starved-node gate load XC1 and XC3
1 to 0.63 um, doc/notes/col-energy-margin.md), every row held: sedelay_differential 80.3 mV at fs,
slice_differential 75.3 mV at fs, sedelay_differential_3sigma 97.1 mV at tt (CI bc6cecc). The
3-sigma row is taken at tt only. Run at fs with the same 50 samples (`signoff sim
signoff/habsense.toml sedelay --corner fs --samples 50 -j 6 --out /tmp/me/sed_fs50`, commit
bc6cecc), the weak cell's differential at SAE is 80.3 mV nominal and 66.96 mV at mean less three
sigma (sigma 4.4 mV over mismatch in the delay line and the cells), under the 70 mV target. Before
the trim it was 71.8 mV (sed-fs de35967, doc/review.md R3-4).

Cause: the trim took the fs nominal differential from about 88.7 mV (attempt 0) to 80.3 mV, the
row's nominal margin, and the mismatch spread at fs (about 13 mV at 3 sigma) is larger than what
is left. The energy work held the nominal rows and the tt 3-sigma row, as the issue asks; none
of them looks at fs under mismatch.

Not fixed: giving the trim back (1 um) gave 3.6 mV more at fs nominal for 9 fJ (attempts C and D),
about 70.6 mV at 3 sigma if sigma holds, and the energy would be about 761 fJ, over the project's
760 fJ row. The two cannot both hold with the present delay line and SA; the figure stands in
signoff/pending (margin/sedelay_differential_3sigma_fs). A read with 67 mV at SAE is still about
11 offset sigmas from its trip point (5.77 mV), so it reads correctly; the 70 mV target is the
plan's margin, which a delay line that tracks the weak cell over mismatch (or a row at fs) would
hold.
