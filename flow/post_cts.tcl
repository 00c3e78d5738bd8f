# Timing repair after the clock tree

# The SDC is read again with the tree built, so that the port budgets count from the
# registers' mean clock arrival, and both corners are repaired from there.
set ::clock_tree_built 1
source $::env(ACHRUN_SDC)
estimate_parasitics -placement

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement
check_placement -verbose
