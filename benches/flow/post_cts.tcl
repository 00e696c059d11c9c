# REPAIR ON THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement

# Hold only: the loop filter's path to pi_t misses the word by 2.6 ns at the slow corner,
# far beyond what sizing and buffering recover, and a setup repair spends its moves there
# without moving the worst slack.
repair_timing_helper -hold -allow_setup_violations
detailed_placement
check_placement -verbose
