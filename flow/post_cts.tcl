# port budgets against the built tree, then the timing repair that CTS skipped
set ::clock_tree_built 1
source $::env(LADDER_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
