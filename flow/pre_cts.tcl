# Sourced by the stock flow before clock tree synthesis (PRE_CTS_TCL in scripts/flow.py's config).
#
# No clock tree in hs_ctrl. CLK reaches two state cells (the CSEL latch's gate and the MODE
# register) and the PRE_N and SAE drivers, all within a few microns of the pin: the macro's own
# clock distribution drives that pin. Left to itself the flow built six clock buffers and a dummy
# load here, which switch every cycle and raised the energy per read over its limit
# (doc/notes/ctrl-flow-netlist-energy.md). The clock stays propagated for timing, so setup and
# hold are still judged with the real wire and cell delays.
set_cts_config -skip_nets [get_nets clk]
