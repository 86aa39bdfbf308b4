# LOAD
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS_DIR)/6_final.spef

# REPORTS
# Every endpoint is reported, so a path that drops out of timing shows up as a
# missing endpoint rather than as a better slack.
# The latches' enable carries both clocks by design, since a strobe and the release of por_n
# each load them, so every check but the multiple-clock one is asked for.
check_setup -verbose -unconstrained_endpoints -no_clock -no_input_delay -loops -generated_clocks \
  > $::env(TIMING_DIR)/check_setup.rpt
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    report_checks -path_delay $delay -corner $corner -group_path_count 10000 \
      -endpoint_path_count 1 -unique_paths_to_endpoint -format json \
      > $::env(TIMING_DIR)/${check}_${corner}.json
  }
}
