# After clock tree synthesis (POST_CTS_TCL): the port budgets now count from the built tree's
# mean arrival, so read the SDC again, then repair setup and hold at both corners and legalise.
set ::clock_tree_built 1
read_sdc $::env(PLL_CTRL_SDC)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
