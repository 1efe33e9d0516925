# Timing repair on the built tree
# The port budgets move to the mean clock arrival once the tree is built, so the SDC is read again first.
set ::clock_tree_built 1
source $::env(READOUT_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper

# Legalise
set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
source [file join [file dirname [info script]] pad_tie_cells.tcl]
detailed_placement
check_placement -verbose
estimate_parasitics -placement
