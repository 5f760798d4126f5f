# After CTS: the SDC is read again with the tree marked built, so the clock is propagated and the
# derate applies, then setup and hold are repaired at every corner ORFS loaded (slow and fast)
# and the changed cells are legalised (with the tie padding set by pad_tie.tcl in this stage).
set ::clock_tree_built 1
read_sdc $::env(TICK_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
estimate_parasitics -placement
