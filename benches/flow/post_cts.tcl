# REPAIR ON THE BUILT TREE
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)
estimate_parasitics -placement

# Setup repair stops after a fixed count of moves, because the loop filter's path to pi_t
# misses the word by far more than sizing and buffering recover. Hold is then repaired
# whatever it costs that path.
repair_timing_helper -setup -max_iterations 20
repair_timing_helper -hold -allow_setup_violations
detailed_placement
check_placement -verbose
