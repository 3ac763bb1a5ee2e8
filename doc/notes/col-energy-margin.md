# Energy per read with margin, outside the sense amplifier (issue 17, R4-3)

Row energy_per_read (max 800 fJ) and the project's new row energy_margin (max 760 fJ), tt, the
energy bench, extracted column. Open here: the delay line, the control's drivers, the well-bias
generator and, in the second part, the precharge (pull-ups and equaliser, schematic and drawn).
The SA, the mux and the SA's input and latch pairs were not touched.

Symptom: with the SA tail at 2/0.15 (commit 1b4ed95) the energy bench gave 802.55 fJ, over the
800 fJ limit, where the issue had 795.4 fJ with the older tail. With the tail at 1/0.25 (commit
574571e) and this note's delay line and drivers it gives 764.46 fJ, 4.5 fJ over the 760 fJ row.

## Runs

Every `signoff sim` below ran from the worktree root with `make layout` done first (the column
extracted), each into its own folder: /tmp/energy/RUN for attempts 0 to E (tail 2/0.15),
/tmp/energy2/RUN for the runs on the 1/0.25 tail (attempts P0 to P8). A precharge candidate ran the
same command in a copy of the worktree with its sizes in ip/hs_precharge.spice and
layout/hs_column.tcl and `make layout` done there (copies made by a throw-away script,
/tmp/energy2/wt/mkcand.sh, not committed):

- energy: `signoff sim signoff/habsense.toml energy --corner tt -j 1 --out /tmp/energy/RUN`
- sedelay: `signoff sim signoff/habsense.toml sedelay --samples 0 -j 2 --out /tmp/energy/RUN` (all
  five corners; fs is the worst), and with `--corner tt` and the row's 50 samples for the 3-sigma row
- slice: `signoff sim signoff/habsense.toml slice --corner C -j 1 --out /tmp/energy/RUN`; from
  commit aff30af it also prints the precharge's restore after the last write (below)
- wellbias: `signoff sim signoff/habsense.toml wellbias -j 2 --out /tmp/energy/RUN` (every corner at
  -40, 27 and 105 C)
- flow: `taskset -c 6 python3 scripts/flow.py` (one core), then build/flow/hs_ctrl.spice copied
  over ip/hs_ctrl.spice (/tmp/energy2/flow1.log: `taskset -c 7`)

The split by block comes from plain ngspice runs of the energy deck at tt, on the cells of an energy
run. The five blocks are those of `make read-plots` (`python3 scripts/read_plots.py
RUN/spec/energy/tt/cells.spice`, which writes build/read_plots/read.sp and runs it). The finer
split is a copy of that deck, made by a throw-away script (/tmp/energy/split/mk.py for run base,
/tmp/energy2/split/mk.py for run en0; neither committed), with more ammeters: the column's
precharge pull-ups, the SA's SAE-gated reset PMOS (XN, XP, OUTP, OUTN) and PMOS latch pair each on
their own supply, the PRE_N buffer and the SAE and2 and buffer on theirs, and one ammeter in series
with each of the PRE_N and SAE nets. Both decks' totals equal the bench's to 0.01 fJ.

## Loads of PRE_N and SAE, measured

The charge that each net draws while it rises (32.0 to 36.5 ns, one read), over VDD, at tt on the
eight extracted columns with the slice's wire estimates and the bench's row gates on SAE: PRE_N
178.8 fC, 99.4 fF; SAE 118.7 fC, 66.0 fF (run /tmp/energy/split/base). The SDC had 0.15 and 0.10 pF;
it then had 0.100 and 0.066 pF. With the 1/0.25 tail (run /tmp/energy2/split/en0): PRE_N 179.0 fC,
99.5 fF; SAE 105.3 fC, 58.5 fF, the tail's smaller gate. The SDC now has 0.100 and 0.059 pF; the flow
rerun gave the same netlist (setup 0.689 ns, hold 0.481 ns, 0 violations, /tmp/energy2/flow1.log),
so ip/hs_ctrl.spice is unchanged.

## The precharge's restore, measured

The slice bench writes rows 0 and 1 in its first two cycles and reads row 1 in the third, so each
pair's pull-ups and equaliser get the precharge phase after the second write (CLK low, 17 to 22 ns)
to bring the line that the write driver pulled to VSS back to VDD. Since commit aff30af the bench
prints, at 22.0 ns (the read's CLK rise), restore_mv: the worst written line's deficit under VDD,
and restore_pair_mv: the worst difference left between a pair's two lines (rlo0 to rlo15 on the
written line of each pair, BL or BLB by the data, rhi0 to rhi15 on its partner). That difference
enters the next read as an input offset; the slice's own first read has the data just written, so
there it helps, and a read of the other data would lose it. The slowest PMOS corners, ss and sf
(-40 C, 1.62 V), are the worst, ss a little worse than sf.

## Attempts

| attempt | change | energy_fj (tt) | rows moved (worst corner) | run folders |
|---|---|---|---|---|
| 0 | none: the tail at 2/0.15 | 802.55 | slice_differential 85.3 mV at fs (issue); sedelay 88.66 mV at fs; 3-sigma 101.8 mV at tt | base, sed0, sed3s0, wb0 |
| A | delay line: starved-node MOS load XC1 and XC3 1 -> 0.6 um | not run | sedelay 76.69 mV at fs: too little margin for the slice (about 3 mV under sedelay) | sedA |
| B | XC1 and XC3 1 -> 0.75 um | 783.99 | sedelay 81.21 mV at fs; slice 78.47 mV at fs, errors 0, access 1.229 ns | sedB, enB, sliceB_fs |
| - | SDC loads 0.100 / 0.066 pF (measured), flow rerun | no change: the netlist came out equal to the old one, since the flow keeps the port buffer that BUFFER_PORTS_ARGS names (buf_8) | flow: setup 0.524, hold 0.467 ns, 0 violations | /tmp/energy/flow1.log |
| C | as B, port buffers buf_4 (scripts/flow.py BUFFER_PORTS_ARGS), flow rerun | 785.97 | the later and slower SAE let the bitlines swing further: sedelay 84.77 mV at fs, 115.97 at tt; flow setup 0.689, hold 0.481 ns, 0 violations | enC, sedC, /tmp/energy/flow2.log |
| D (kept) | as C, XC1 and XC3 0.63 um, so that fs is back at B's differential | 776.97 | sedelay 81.17 mV at fs; 3-sigma 98.2 mV at tt (50 samples); slice at fs 77.09 mV, errors 0, access 1.266 ns; slice at ss 127.1 mV and sf 131.1 mV, errors 0, access 1.517 / 1.282 ns | enD, sedD, sed3sD, sliceD_fs, sliceD_sssf |
| E (dropped) | as D, generator follower bias XMP 7.875 -> 6.3 um (about 2.7 uA of 18.8 uA) | 771.34 | well_forward_bias_peak 0.3994 V at ff, 105 C (limit 0.40; was 0.378): a smaller pull-up moves the forward bias up at every corner; well_startup_target 45.7 ns at sf, -40 C (limit 50; was 40.0); well_forward_bias_low 0.276 V at ss, -40 C (was 0.268) | enE, wbE, wbE_all |

Attempts on the 1/0.25 tail (runs in /tmp/energy2; slice figures are errors, dv_min_mv,
access_ns, restore_mv / restore_pair_mv; pull-up and equaliser widths in um, L 0.15):

| attempt | change | energy_fj (tt) | rows moved (worst corner) | run folders |
|---|---|---|---|---|
| P0 (kept: the design) | none: tail 1/0.25, pull-ups 2, equaliser 0.42, attempt D's delay line and drivers | 764.46 | slice errors 0 at all five corners; dv_min 76.05 mV at fs (tt 102.78, ff 94.32, ss 124.35, sf 127.72); access 1.713 ns at ss; restore 6.23 / 2.79 mV at ss, 5.67 / 2.70 at sf, 0.51 / 0.08 at fs, 0.28 / 0.04 at tt, 0.04 / -0.01 at ff | en0, slice0_tt, slice0_ss, slice0_ff, slice0_sf, slice0_fs |
| P1 (dropped) | pull-ups 1 | not run | sf: restore 208.5 / 129.6 mV; errors 0 and dv_min 125.2 mV only because the first read has the written data | slice10_sf |
| P2 (dropped) | pull-ups 1, equaliser 1 | not run | ss: restore 135.6 / 31.0 mV (errors 0, dv_min 124.3 mV) | slice_c1_ss |
| P3 (dropped) | pull-ups 0.84, equaliser 1 | not run | ss: restore 233.0 / 66.0 mV | slice_c2_ss |
| P4 (dropped) | pull-ups 1, equaliser 0.84 | not run | ss: restore 145.9 / 44.6 mV | slice_c3_ss |
| P5 (dropped) | pull-ups 1.8 | 761.54 | ss: restore 12.4 / 5.7 mV, twice P0's, errors 0, dv_min 124.5 mV, access 1.711 ns | slice_p18_ss, en_p18 |
| P6 (dropped) | pull-ups 1.7 | not run | ss: restore 17.5 / 8.3 mV | slice_p17_ss |
| P7 (dropped) | pull-ups 1.6, equaliser 0.6 | not run | ss: restore 20.8 / 6.9 mV | slice_p16e_ss |
| P8 (kept) | SDC SAE load 0.066 -> 0.059 pF (measured), flow rerun | 764.46 (netlist unchanged) | flow setup 0.689, hold 0.481 ns, 0 violations | /tmp/energy2/flow1.log |

Cause of the dropped attempts P1 to P7: the pull-ups are not oversized. They are sized by the
restore of a full write swing, not of a read's 0.1 to 0.3 V: at ss, -40 C, 1.62 V a 2 um pull-up
brings its line from VSS to within 6.2 mV of VDD in the 5 ns of CLK low, and the residue doubles
at 1.8 um and nearly triples at 1.7 um (6.2, 12.4, 17.5 mV). So steep a rise fits a line that
charges at about the pull-up's saturation current for most of the phase and settles only in the
rest. The equaliser shares the written line's deficit with its partner, which shrinks the pair's
difference more than the deficit: with the same gate on PRE_N (3.8 um a pair), P7 (1.6 and 0.6)
leaves a smaller difference than P6 (1.7 and 0.42) but a larger deficit, so trading pull-up for
equaliser saves no gate. At 1.8 um (P5) the read costs 2.9 fJ less, still over 760 fJ, for twice
the residue that a read of the other data after a write senses through (5.7 mV, near one sigma of
the SA's offset). The pull-ups stay at 2 um and the equaliser at
0.42 um; the precharge's comment states the measured restore.

The delay line kept its tracking: the starving stacks, copies of the cell's read stack, are
unchanged, and only the fixed gate load on each starved node is smaller. With less fixed load the
EMA capacitor weighs more: EMA = 1 adds 46 to 57 % to td over the five corners (40 to 49 % before).
td at EMA 0: 0.317 ns at tt, 0.430 ns at fs (were 0.372 and 0.506). The fault
sedelay_starving_too_wide is still caught (sedelay 62.4 mV at fs with the patch, run fault_sedD);
its patch was redrawn for the new context.

Cause of the dropped attempt E: XMP is the follower's pull-up. With less of it the follower's
source sits lower, so Vfb rises everywhere, and at ff, 105 C the peak reaches the 0.40 V limit; the
mirror's settling at sf, -40 C also slows (45.7 of 50 ns). The generator's current is set by those
two rows and by well_forward_bias_low at ss, -40 C (0.268 V of 0.25): it has no room without a
redesign that scales XMM, XMP and XMF together and is checked again for settling and the peak.

## Split by block, tt, per read and column (fJ)

| block | attempt 0 (tail 2/0.15; run /tmp/energy/split/base) | the design (tail 1/0.25, attempt P0; run /tmp/energy2/en0, split /tmp/energy2/split/en0) |
|---|---|---|
| bitline restore (the four precharge PMOS) | 332.5 | 317.5 |
| SA reset of XN, XP, OUTP, OUTN (SAE-gated PMOS) | 239.2 | 235.3 |
| SA PMOS latch pair | 25.2 | 24.6 |
| rest of the column | 0.4 | 0.1 |
| output latch | 49.1 | 48.8 |
| PRE_N buffer (1/8) | 51.7 | 45.9 |
| SAE and2 and buffer (1/8) | 41.9 | 31.6 |
| other control (1/8) | 5.0 | 5.0 |
| delay line (1/8) | 15.2 | 13.3 |
| well-bias generator (1/8) | 42.3 | 42.4 |
| total | 802.5 | 764.46 (bench 764.46) |

Of the PRE_N buffer's 45.9 fJ, 40.3 fJ is its load (99.5 fF at 1.8 V, shared eight ways); of the
SAE drive's 31.6 fJ, 23.7 fJ is its load (58.5 fF).

`make read-plots` blocks, same runs (the second from `make read-plots
CELLS=/tmp/energy2/en0/spec/energy/tt/cells.spice`, its plots not committed: the datasheet's plots
stay those of its own run): control 98.65 / 82.52, delay line 15.17 / 13.35, generator 42.34 /
42.35, column 597.28 / 577.39, output latch 49.10 / 48.84; slice 764.45.

## Result and what is left

764.46 fJ at tt (run /tmp/energy2/en0) against 802.55 fJ at attempt 0: the delay line and drivers
(attempts B to D) and the SA's own 1/0.25 tail. The row energy_margin (760 fJ) is missed by 4.5 fJ
and the aim of about 750 fJ is not reached. What costs no offset is spent or measured:

- the precharge is sized by the write restore at ss and sf (attempts P1 to P7); 1.8 um pull-ups
  would win 2.9 fJ for twice the residue;
- the PRE_N and SAE loads are measured and their port buffers are buf_4 (attempt C); a weaker SAE
  buffer lets the bitlines swing further before SAE (attempt C) and would need the delay line
  trimmed again at fs, where the weak cell's differential is 76.05 mV in the slice (run slice0_fs)
  against its 70 mV row;
- the delay line sits at that margin (attempts A to D);
- the generator has no room without a redesign that scales XMM, XMP, XRB and XMF together
  (attempt E), with its drawn layout and the well rows at every corner and temperature. By
  estimate, not run: all its currents at 0.85 would save about 6 fJ and stretch the settling at sf,
  -40 C in proportion, from 40.0 ns to about 47 ns against the 50 ns target.

The rest is the SA's reset (235.3 fJ) and the bitline restore (317.5 fJ, a read's swing on both
pairs of each column, set by the delay line and the row driver's wordline), and the output latch
(48.8 fJ, of which about 16 fJ is DOUT's 10 fF load: four of the eight DOUTs rise in the measured
read).

Not run with the design: the sense, regen, offset and model benches and the wellbias benches (no
circuit changed in this part: the precharge candidates were dropped, and only the SDC's SAE load and
the slice bench's measures changed); `signoff run` of the drawn column and the eight-column array
(the column's layout is unchanged; the candidates' layouts were drawn with `make layout` in their
copies only, and not checked for DRC or LVS); sedelay on the 1/0.25 tail (the delay line is
unchanged since attempt D; the slice at fs above holds the weak cell's differential, 76.05 mV).

What followed inside the SA (sa-offset-spend.md): the NMOS latch pair at 4/0.25 (9.7 fJ less, the
same offset) and the lvt PMOS pair at 0.7/0.35 (3 fJ less) paid for input fingers of 2.5/0.25,
and the energy bench gives 752.37 fJ at tt on the redrawn column (/tmp/me/en_fin), which meets
energy_margin; the split by block at that design is in the review table, from `make read-plots`
on the CI run's cells.
