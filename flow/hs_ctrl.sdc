# Timing constraints of hs_ctrl (rtl/hs_ctrl.sv) for the stock OpenROAD flow, sky130hd
# Units: ns and pF (the sky130_fd_sc_hd Liberty).

# The macro's cycle: 10 ns, CLK high for the first 5 ns (wordline and sense), low for the
# second 5 ns (precharge).
create_clock -name clk -period 10.0 -waveform {0 5} [get_ports clk]

# Every input, CLK and DLY too, taken as driven by a drive-4 buffer of the macro.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]

# CSEL and RST_N change in CLK low: from 0.5 ns to 1.5 ns after CLK falls (the slice bench
# drives CSEL 1 ns after the fall). The CSEL latch is open then and closes at CLK rise; RST_N
# releases the MODE register clear of its removal window at CLK fall. With 2.0 ns, the selects
# missed their 1 ns at the slow corner by 0.04 ns: the latch's D to Q is most of the path and
# has one size.
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {csel rst_n}]
set_input_delay -clock clk -clock_fall -max 1.5 [get_ports {csel rst_n}]

# MODE changes inside CLK high, 0.5 to 1.5 ns after CLK rises (the slice bench: 1 ns), and is
# taken at the CLK fall that ends that high phase, so that a mode change never lands in a sense.
set_input_delay -clock clk -min 0.5 [get_ports mode]
set_input_delay -clock clk -max 1.5 [get_ports mode]

# DLY is the analog delay line's edge, started by the wordline timing after CLK rises: it
# arrives 1 to 4 ns into CLK high.
set_input_delay -clock clk -min 1.0 [get_ports dly]
set_input_delay -clock clk -max 4.0 [get_ports dly]

# SAE = DLY AND CLK. To static timing that AND is a clock gate with DLY as its enable, and DLY
# changes inside CLK high by design: the flow would report a 3 to 4 ns gating violation and its
# hold repair would add delay to DLY, moving the sense instant. The instant is the delay line's
# and is judged in SPICE on the column (benches slice and sedelay), so no path from DLY is timed
# or repaired here.
set_false_path -from [get_ports dly]

# Loads of the column: PRE_N drives 48 precharge gates and their wire, SAE eight sense amplifiers
# and the row gates, each select 16 mux gates of eight columns and its wire. PRE_N and SAE are
# measured: the charge that each net draws on its rising edge, over VDD, in the energy bench at tt
# on the eight extracted columns with the slice's wire estimates: 99.5 fF and 58.5 fF with the SA's
# 1/0.25 tail, 66.0 fF on SAE with the former 2/0.15 (note "Energy per read with margin, outside
# the sense amplifier", section "Loads of PRE_N and SAE, measured"). They were 0.15 and 0.10 pF,
# estimates.
set_load 0.100 [get_ports pre_n]
set_load 0.059 [get_ports sae]
set_load 0.05 [get_ports {s0 s0_n s1 s1_n}]
set_load 0.01 [get_ports fbb_en]    ;# one gate of the well-bias generator

# The selects must be settled 1 ns before CLK rises, so the mux has switched before the wordline
# opens; they change only while CLK is low.
set_output_delay -clock clk -max 1.0 [get_ports {s0 s0_n s1 s1_n}]
set_output_delay -clock clk -min 0.0 [get_ports {s0 s0_n s1 s1_n}]

# FBB_EN moves the well-bias generator, which settles over many cycles: it only has to land
# within the cycle.
set_output_delay -clock clk -max 1.0 [get_ports fbb_en]
set_output_delay -clock clk -min 0.0 [get_ports fbb_en]

# PRE_N and SAE are CLK and its gated copy: their edges are the column's timing, measured in
# SPICE (bench slice), not budgets of this block.

# 5 % on-chip variation, early and late, on cells and nets; the flow applies it at both its slow
# and its fast corner.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
