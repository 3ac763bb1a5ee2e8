Design review
=============

The plan was reviewed twice by reading, before and after its first revision, and the design
twice more once built: after the first cut and after the column was drawn. Each review worked
concrete cases through the plan and reported only faults it could show. The tables below keep each
failing case, its severity, the fix, and the bench or row that covers it. The status of each fix, with
its figures and runs, is kept in the project's review table (doc/review.md).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR-1
     - The lumped 240 rows leaked equally from both bitlines, so leakage never eroded the
       differential.
     - high
     - hs_rows240 has storage terminals NL and NR; only the bitline that stays high leaks.
     - sense and slice benches at ff
   * - DR-2
     - The lumped capacitor ignored the drawn cells and the 240x devices, about 60 fF extra.
     - high
     - Lumped C is 250 fF less those parasitics; benches print cbl_ff.
     - cbl_ff in sense_fast, sense_lp and slice
   * - DR-3
     - The wordline fell at a fixed time, because SAE was internal to the slice.
     - high
     - hs_slice brings SAE out; a kit gate drops WL on SAE.
     - slice and energy benches
   * - DR-4
     - No corner had slow NMOS when hot.
     - high
     - fs is hot and sf cold; delay and well rows also run at -40 and 105 C.
     - corner table, rows at both temperatures
   * - DR-5
     - Cell, access and write targets were aimed at the wrong skew corner.
     - medium
     - Targets aimed at fs for the cell and sf for PMOS paths.
     - drive bench at every corner
   * - DR-6
     - A sink-only follower cannot raise VNW at power-up, so the well sat a diode below VDD.
     - high
     - FBB_EN is low while RST_N is low, and the tie holds VNW at VDD.
     - wellbias bench, row well_forward_bias_peak
   * - DR-7
     - A latch that holds its old bit made an unresolved read look correct.
     - high
     - Every read flips DOUT; bits count only inside their SAE window.
     - sense and slice benches
   * - DR-8
     - A weak cell gave about 60 mV at SAE and no row saw it.
     - high
     - One weak cell is read in the slice; the delay line gives at least 85 mV at fs.
     - slice, dv_min_mv
   * - DR-9
     - Reads after a mode switch and a MODE edge during sensing were never run.
     - medium
     - MODE is registered on CLK fall; the slice switches both ways and reads at once.
     - slice errors, well_startup
   * - DR-10
     - EMA 1 in low power could outlast CLK high, so CLK fall reset the SA first.
     - medium
     - Budget rule on t_WLT + 1.4 td + 0.2 + 1.6 ns; the slice reads at EMA 1.
     - slice errors
   * - DR-11
     - The forward-bias band could not close over temperature with a plain diode stack.
     - high
     - Slope budget of 0 to -0.6 mV/K, cancelled by the follower's Vgs.
     - well_forward_bias at -40, 27 and 105 C
   * - DR-12
     - The offset budget left out the latch pairs.
     - medium
     - Budget pair by pair, latch pairs at L 0.3 to 0.4 um.
     - offset_sigma
   * - DR-13
     - Eight SAs firing at once kicked VNW by about 0.6 V.
     - high
     - At least 1.2 pF of MOS decap on VNW, 150 fF a column.
     - wellbias bench with eight columns, fbb_peak_v
   * - DR-14
     - The slice with power-up took about 35 minutes a corner.
     - medium
     - The slice starts from the generator's operating point and runs about ten cycles.
     - run times in the review table

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R2-1
     - A delay line that fires too early (0.8 ns at fs with a 10 uA cell gives about 32 mV) passes
       every row, because the slice has no offset and still reads right, while shipped parts with
       an 8 mV sigma misread.
     - high
     - Each slice read with less than 70 mV of the right sign at the SA inputs when SAE rises is
       an error, in both modes and at both EMA settings, and dv_min_mv is a row of its own.
     - slice.errors, row slice_differential
   * - R2-2
     - With a decoder that holds row select and WLT into the next cycle, WL = row select AND NOT
       SAE rises again when SAE falls, and a held WLT fires the next SAE at once.
     - high
     - WL = row select AND CLK AND NOT SAE; row select and WLT must fall early in CLK low, so DLY
       is low before CLK rises. The port table and datasheet state it.
     - slice bench row driver and timing
   * - R2-3
     - Nothing showed that VNW reaches VDD and the generator turns off in low power: a settle to
       the wrong final value passed.
     - high
     - The wellbias bench settles power-up and low power to VDD and prints the low-power supply
       current, judged by its own row; settle_ns is also held to the plan's 50 ns target by a row
       of its own.
     - wellbias.settle_ns, rows well_low_power_current and well_startup_target

Review of the first cut
-----------------------

Held after the first cut read correctly at every corner on the schematic, by reading its netlists
and benches and by running its blocks at tt, at the crossings and at both temperature ends. R3-6 to
R3-10 came from a second reading of the revised plan against the parts that follow.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R3-1
     - Near the trip point the latch barely regenerated at the cold slow corners: with 0.1 mV at
       the inputs (ss, -40 C, 1.62 V) both outputs stalled near 0.65 V, where the NMOS latch pair
       sits at its threshold and the standard PMOS pair is off, and DOUT kept its old bit.
     - medium
     - The PMOS latch pair is lvt, so it conducts at that point in both modes. A near-trip bench
       reads 1, 5, 20 and 70 mV in both modes, and a 1 mV read must give the right DOUT inside its
       SAE window at every corner.
     - regen bench, row regen_near_trip; the datasheet's delay curve
   * - R3-2
     - A 100 mV supply step moved the forward bias past 0.40 V (ff, 105 C) or under 0.25 V
       (sf, -40 C), because the column's well decap held VNW to VSS while VDD moved.
     - high
     - The well decap is a PMOS in the SA's own well with its gate on VDD, in accumulation, so VNW
       follows VDD. The wellbias bench steps the supply inside fbb_peak_v and holds the lowest
       forward bias to 0.25 V.
     - wellbias bench, rows well_forward_bias_peak and well_forward_bias_low
   * - R3-3
     - With RST_N released during a fast supply ramp and MODE at 1, the forward bias peaked at
       0.82 to 0.93 V at the end of the ramp.
     - medium
     - RST_N must be low while VDD ramps (README and datasheet); the wellbias bench powers up in
       10 ns with reset held. The peak without reset is recorded in the review table.
     - wellbias bench, row well_forward_bias_peak
   * - R3-4
     - The slice read without mismatch in the delay line, whose own spread (3.5 % of td at tt,
       4.6 % at fs) takes about 10 mV off the weak cell's differential at 3 sigma.
     - low
     - A short delay-line bench reads the weak cell and holds the differential at SAE to 70 mV,
       also as mean less three sigma over mismatch samples.
     - sedelay bench, rows sedelay_differential and sedelay_differential_3sigma
   * - R3-5
     - The plan's text had fallen behind the first cut, and fast mode was judged only at 70 mV,
       where it gains a few percent.
     - low
     - Plan revised; the datasheet shows sense delay against differential in both modes.
     - datasheet
   * - R3-6
     - SAE = DLY AND CLK is a clock gate to static timing; a hold repair would add delay to DLY.
     - high
     - The flow's constraints declare the gate an exception; the slice simulates the flow's own
       netlist.
     - bench flow (flow/hs_ctrl.sdc, flow/pre_cts.tcl); the slice and energy benches simulate the
       flow's netlist, ip/hs_ctrl.spice, held to the rebuilt one by signoff
   * - R3-7
     - Energy had 50 fJ of margin, and the drawn wiring of XN, XP, the tail and the SA outputs
       would take most of it.
     - high
     - Margin recovered before drawing (SA tail 1/0.3); no fix lengthens the wordline pulse; the
       slice keeps wire estimates only for wire outside the drawn columns; the energy bench runs
       on the extraction. The first extraction still read at 869 fJ: the input pair's dummies,
       tied wholly to TAIL, loaded the node that every read charges and discharges. The dummies
       are now off, gate and outer strip on VSS, and the input fingers are 3/0.15 instead of
       4/0.15: 775 fJ extracted. A stronger mux PMOS (1.5/0.3) and NMOS latch pair (4/0.35),
       which keep the differential at the SA at the hot slow-PMOS corner, bring it to 792 fJ (CI of
       ec6a487).
     - row energy_per_read, extracted
   * - R3-8
     - A model fault that refits with the model fails no row, and a schematic patch no longer
       reaches a drawn block.
     - medium
     - Circuit faults in a drawn block patch the layout script and the schematic together; the
       planted unresolved read goes in hs_slice's wiring.
     - faults in signoff/habsense.toml and signoff/hs_column.toml; the model's fault fails the
       project row model_integration_fast, a fitted parameter held to its budget
   * - R3-9
     - The offset bench drove VNW from a source through 2 kohm, a level and a kick the product
       never has.
     - medium
     - Every fast-mode bench takes VNW from hs_wellbias; the offset bench lists hs_column,
       hs_wellbias and hs_outlatch.
     - offset, column and regen benches
   * - R3-10
     - The kit scales mismatch by each device's own size, so the input pair drawn as fingers has
       more offset than the single wide device of the schematic.
     - low
     - Every matched pair is written as its drawn fingers, one instance a finger; the input pair
       is four 3/0.15 fingers a side in a cross-quad (AABB over BBAA) with an off dummy at each
       row end, and the offset is re-budgeted.
     - row offset_sigma, extracted

Review of the drawn column
--------------------------

Held after the specification's table stood on the drawn column, by reading its netlists, layout
scripts and benches, and by runs outside CI: other mismatch draws, an energy split by ammeter and
eight columns abutted. The cases below are the ones about the column as an array and about CI's
budget; R4-1 to R4-3 (offset and energy margin, what fast mode buys) stand in the next section,
and F4-1, F4-2 and F4-4 (the flash mode) belong to the work that follows.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R4-4
     - Eight columns abutted at 5.00 um failed DRC 42 times: the top tap's via1 brought its
       metal2 to 0.01 um of the cell edge, and the VSS sheet on metal3 stopped 0.15 um short of
       each side. The output latch was 5.37 um wide with its n-well at its top edge, so it could
       not sit under its column. The bitlines ran about 31 um past their last via, and the SA's
       comments called its cross-quad input pair ABBA.
     - high
     - The column's vias keep 0.07 um from the sides, the sheet runs to both sides, and the VDD
       straps start at the bottom edge. The latch is redrawn at 5.00 um and meets the column by
       abutment. The bitline tracks stop at the mux's via. layout/hs_columns8.tcl places eight
       columns and their latches at the pitch. The comments are corrected, and the well decap's
       note now gives the 4/5 device that the column carries and holds.
     - signoff/hs_columns8.toml: DRC, LVS, rows columns8_correct_read and columns8_sense_delay;
       fault columns8_vss_sheet_short_of_sides
   * - R4-5
     - With the extracted column the sense benches carried about 270 fF a bitline, 8 % over the
       specification's 250 fF.
     - low
     - The benches' lumped capacitance is trimmed for the extracted column (172 fF in the sense,
       column and near-trip benches, 191 fF in the delay-line bench, 197 fF in the slice and
       energy benches).
     - rows sense_fast_bitline and sense_lp_bitline, 250 fF +- 5 %
   * - F4-5
     - The planned flash benches, a flash slice and 150 offset samples would add 57 to 122
       CPU-minutes to the 130 to 160 of today, so CI would pass its 120 minutes on a 2-core
       machine and not land.
     - medium
     - CI is held to 200 CPU-minutes. The well generator's mismatch row runs on a short deck of
       its own instead of the whole well bench. Each bench's CPU minutes stand in the review
       table (`make run-times`), and `.ci/run` prints its own CPU time.
     - the review table's run times; the CPU time that `.ci/run` prints
   * - DOC-1
     - Sense delays and the model held only for the benches' SAE drivers and latch schematic;
       DOUT's load and the row driver's timing went unstated.
     - medium
     - Conditions, DOUT's 10 fF and the and3b_4 driver named.
     - datasheet, README

Margin on offset and energy
---------------------------

The drawn column met the offset and energy rows only at their edge, and the two trade against each
other through the input pair, the latch pairs, the mux and the tail. These cases, from the review
of the drawn column (R4), its revised plan (F4) and the review of the eight-column array (R5), were
worked one at a time: energy that costs no offset first, then the tail, then the offset from what
the energy row leaves.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 20

   * - case
     - failing case
     - severity
     - fix
     - covered by
   * - R4-3
     - The energy per read sat at 795 of 800 fJ (tt), with no margin for the tail, the offset or
       the flash mode.
     - high
     - A project row at 760 fJ. Outside the SA: the delay line's starved-node load trimmed to the
       weak cell's margin at fs, the PRE_N and SAE loads measured into the control's SDC and its
       port buffers made buf_4 (col-energy-margin.md); the precharge pull-ups keep 2 um, which the
       write restore at ss, -40 C needs (the slice now prints the restore). Inside the SA: the
       NMOS latch pair at L 0.25, which costs no offset, and the lvt PMOS pair at 0.7 um. The
       slice prints the SA's share of its bitlines' differential at SAE.
     - row energy_margin (760 fJ, tt); the energy split by block in the review table; slice
       figures sa_share_*_pct and restore_mv
   * - R5-6
     - The 1/0.3 tail set the SA's own phase (0.26 to 0.63 ns over the corners, extracted), and
       its size was chosen without measuring offset or energy on the drawn column.
     - high
     - Eight tails drawn and run on the extracted column. Every tail stronger than 1/0.25 makes
       fast mode slower than low power at 105 C (2/0.15: -1.47 % at ff, 1 mV); 1/0.25 is kept
       (sa-tail-choice.md). The sense benches print the SA's phase, SAE to its first output at
       VDD/2, beside the sense delay.
     - sense benches (sa_phase_ns); rows fast_mode_not_slower, regen_near_trip,
       model_integration_fast; fault sa_tail_drawn_long
   * - R4-2, R5-2
     - Fast mode buys a fraction of a percent at 70 mV and a little more at 1 mV, since the
       StrongARM decides on its falling output through NMOS devices; a stronger tail or a weaker
       input pair can make it the slower mode.
     - medium
     - The datasheet's table of sense delay at 1, 5, 20 and 70 mV in both modes, both DOUT edges,
       with the gain. The near-trip bench prints each gain and the least; a row holds it at
       0 % or more at every corner, -40 and 105 C, and the PMOS pair is sized so that it holds.
     - row fast_mode_not_slower; the datasheet's gain table (scripts/gain_table.py)
   * - R4-1
     - The offset row held on its own draw only: other 50-sample draws gave 7.3 to 8.5 mV, so a
       fresh draw missed 8 mV about one time in three.
     - high
     - A project row on 150 samples at 7.0 mV, whose first 50 are the locked row's draw. The
       offset deck's bitlines total 250 fF as the sense benches' do, and it prints cbl_ff. Each
       pair's share measured again at the new sizes (scripts/offset_shares.py) and written beside
       the devices; the energy left under 760 fJ spent on the input pair's length
       (sa-offset-spend.md).
     - row offset_sigma_150
   * - F4-3
     - A wider mux PMOS passes more of the differential but raises the NMOS latch pair's share
       (2/0.3 gave 8.6 mV), and the 720 fJ and 6.0 mV targets could not hold together.
     - high
     - Targets 760 fJ and 7.0 mV over 150 samples, met one at a time; the mux PMOS stays 1.5/0.3,
       its width counted as an offset cost in the SA's share table.
     - rows energy_margin and offset_sigma_150

