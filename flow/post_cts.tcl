# After the clock tree (SKIP_CTS_REPAIR_TIMING = 1 in config.mk): timing
# repair with the built tree's latencies. SDC_FILE is unset at this stage, so
# the SDC comes under a variable of this flow's own, CLKGEN_SDC.
set ::clock_tree_built 1
source $::env(CLKGEN_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
