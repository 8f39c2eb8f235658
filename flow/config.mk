# ORFS configuration of shrewdclock's logic (top clkgen) on ihp-sg13g2.
# Run from the run folder that bench flow prepares (benches/flow.py): it holds
# src/ (a copy of rtl/*.sv) and flow/ (a copy of this folder), and every path
# here is relative to it. make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk
export DESIGN_NAME     = clkgen
export DESIGN_NICKNAME = clkgen
export PLATFORM        = ihp-sg13g2

# SystemVerilog through read_slang, the package first (as tb/synth.sh reads it).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = src/reg_defaults_pkg.sv \
  $(filter-out src/reg_defaults_pkg.sv,$(sort $(wildcard src/*.sv)))
export SDC_FILE   = flow/clkgen.sdc
# the SDC again for POST_CTS_TCL (SDC_FILE is unset there)
export CLKGEN_SDC = flow/clkgen.sdc

# ABC's delay target: the tightest window of the design, half of clk_fb's 6.8 ns (UPD's
# falling-edge capture into the rising edge's registers). Stated here: the platform reads
# it from the SDC's first -period, which here is a variable, and gave ABC -D 0.
export ABC_CLOCK_PERIOD_IN_PS = 3400

# Both Liberty corners in every repair (the stock flow repairs one), and the
# slow one for synthesis's mapping.
export CORNERS  = slow fast
export LIB_FILES = $(SLOW_LIB_FILES)
# ns over-repair of hold, so the routed clock's extra skew is covered
export HOLD_SLACK_MARGIN = 0.1

# Floorplan: 845.8 x 846.7 um core (cell grid: 0.48 x 3.78 um) at 0.55 placement density.
# The two-outcome logic (review U3) has 40 % more cells than main's 11,200: on main's
# 691.2 x 691.7 um core (floorplan's utilisation about 0.63 against main's 0.478)
# detailed routing of attempt 2 did not finish (docs/notes/flow-drt-core-utilisation.md);
# on this core it is 0.42 and routing is clean. At the platform's 0.65 and a
# smaller core, detailed routing left thousands of violations where cells crowd Metal2's
# pin access.
export DIE_AREA  = 0 0 881.28 884.52
export CORE_AREA = 17.76 18.9 863.52 865.62
export PLACE_DENSITY = 0.55
# tracks on the cells' grid
export MAKE_TRACKS   = flow/make_tracks.tcl
# layer adjustments
export FASTROUTE_TCL = flow/fastroute.tcl

# Clock tree: Liberty's fanout limit of 8 binds the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The tree of buf_2 only: the inferred tree took buf_16 at every level and cost 11.8 mW of
# the logic's 23.2 mW at typ; buf_4 gave 4.39 mW, buf_2 3.37 mW, with the same hold and
# slew margins (docs/notes/power-logic.md)
export CTS_BUF_LIST = sg13g2_buf_2
# Timing repair after the tree in POST_CTS_TCL, with the SDC read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = flow/post_cts.tcl

# Filler only: decap cells placed before detailed routing broke its rules.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Bench flow times the routed design itself, one corner at a time.
export SKIP_REPORT_METRICS = 1

# CI shares the machine with three transistor loop runs.
export NUM_CORES = 3
