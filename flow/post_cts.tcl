# ---------------------------------------------------------------------------
# post_cts.tcl    port budgets on the built tree, then timing repair
# ---------------------------------------------------------------------------
# The SDC's port delays count from the registers' mean clock arrival, which
# exists only once the tree is built, so the SDC is read again here and the
# stock repair after the tree is skipped in its favour. The stock flow unsets
# SDC_FILE in this stage, hence the path under a name of its own.
set ::clock_tree_built 1
read_sdc $::env(FOYER_SDC_FILE)
set_propagated_clock [all_clocks]
estimate_parasitics -placement

repair_timing_helper

detailed_placement
check_placement -verbose
