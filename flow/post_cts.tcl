# ---------------------------------------------------------------------------
# post_cts.tcl : timing repair once the clock tree is built
# ---------------------------------------------------------------------------
# The SDC is read again with ::clock_tree_built set, so its clocks take the built tree's latencies. SDC_FILE
# is unset at this stage, hence the project's own FREDA_SDC.
set ::clock_tree_built 1
source $::env(FREDA_SDC)
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
