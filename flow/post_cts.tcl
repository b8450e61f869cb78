# Run inside ORFS's cts step (POST_CTS_TCL, flow/config.mk): the SDC again with the tree built, so
# the port budgets count from the tree's mean clock arrival, then timing repair at both corners
# and legalisation ('signoff help closing', "Every kit"). The flow's own repair after the tree is
# off (SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
source $::env(LOMVAR_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
