# ---------------------------------------------------------------------------
# antenna_margin.tcl    antenna repair with margin after global route
# ---------------------------------------------------------------------------
# Detailed routes run longer than their global guides, so the diodes go in
# here with a 30 % ratio margin and the repair after detailed routing, which
# routes the whole design again, is skipped.
repair_antennas -ratio_margin 30 -iterations 3
check_placement -verbose
check_antennas -report_file $::env(REPORTS_DIR)/grt_antennas_margin.log
