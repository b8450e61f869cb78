# Run inside ORFS's cts step (POST_CTS_TCL, flow/config.mk): the SDC again with the tree built, so
# the port budgets count from the tree's mean clock arrival, then timing repair at both corners
# and legalisation ('signoff help closing', "Every kit"); last, the global router's layer capacity
# for the next step. The flow's own repair after the tree is off (SKIP_CTS_REPAIR_TIMING = 1).
set ::clock_tree_built 1
source $::env(LOMVAR_SDC)
set_propagated_clock [all_clocks]
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose

# Global route's capacity, set here because the flow's next step reads it from the database (the
# floorplan sets the platform's 0.25 on M2-M7): a larger share of M2 and M3 held back, so the
# global router takes the longer connections up to M4 and M5 (nearly empty: 10 % and 3 % used at
# 0.25) and leaves the lower two layers to the cells' pin access, where detailed route's
# violations are. Runs FL-2 and FL-3 (docs/flow.md): M2's demand 44,134 -> 27,756 tracks, no
# overflow; detailed route's first pass left 3,154 violations instead of 3,782, its second 231
# instead of 441.
set_global_routing_layer_adjustment M2 0.65
set_global_routing_layer_adjustment M3 0.5
set_global_routing_layer_adjustment M4-M7 0.25
