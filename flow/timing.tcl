# ---------------------------------------------------------------------------
# timing.tcl    routed foyer_top timed at one corner
# ---------------------------------------------------------------------------
read_db      $env(FOYER_ODB)
read_liberty $env(FOYER_LIB)
read_spef    $env(FOYER_SPEF)

# The SDC's port delays count from the built tree's mean clock arrival. Its
# output loads come after the first SPEF, which is read again so that they
# are timed.
set ::clock_tree_built 1
read_sdc     $env(FOYER_SDC)
read_spef    $env(FOYER_SPEF)

set_propagated_clock [all_clocks]

# The SDC sets the same derate. It is applied again here from the figure that
# the script prints, so the printed value is the one timed.
set derate [expr {$env(FOYER_DERATE_PCT) / 100.0}]
set_timing_derate -early [expr {1.0 - $derate}]
set_timing_derate -late  [expr {1.0 + $derate}]
set sta_recovery_removal_checks_enabled 1

# ---------------------------------------------------------------------------
# Figures
# ---------------------------------------------------------------------------
puts "foyer_timing corner $env(FOYER_CORNER)"
puts "foyer_timing derate_pct $env(FOYER_DERATE_PCT)"
puts "foyer_timing endpoints [sta::endpoint_count]"
puts "foyer_timing setup_slack_ns [format %.4f [worst_slack -max]]"
puts "foyer_timing hold_slack_ns [format %.4f [worst_slack -min]]"

report_design_area

# ---------------------------------------------------------------------------
# Paths
# ---------------------------------------------------------------------------
report_checks -path_delay max -group_path_count 20 -endpoint_path_count 1 -format json \
    > $env(FOYER_PATHS)_setup.json
report_checks -path_delay min -group_path_count 20 -endpoint_path_count 1 -format json \
    > $env(FOYER_PATHS)_hold.json
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 \
    > $env(FOYER_PATHS)_setup.txt
report_checks -path_delay min -group_path_count 3 -digits 3 \
    > $env(FOYER_PATHS)_hold.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $env(FOYER_PATHS)_electrical.txt
check_setup -verbose > $env(FOYER_PATHS)_check_setup.txt
