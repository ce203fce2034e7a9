# ----------------------------------------------------------------------------
# post_cts.tcl: prescaler clocks and timing repair after the tree
# ----------------------------------------------------------------------------

# The prescaler's generated clocks sit on register outputs, which stops the
# tree builder, so they are created only now. SDC_FILE is unset by this step.
set ::clock_tree_built 1
read_sdc $::env(LLAPSO_SDC)
set_propagated_clock [all_clocks]

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
