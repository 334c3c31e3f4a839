# timing at each Liberty corner and violations of the finished block
set results $::env(RESULTS_DIR)
set folder $::env(CHECK_DIR)

define_corners slow fast
foreach lib $::env(SLOW_LIB_FILES) {
  read_liberty -corner slow $lib
}
foreach lib $::env(FAST_LIB_FILES) {
  read_liberty -corner fast $lib
}
read_db $results/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# one extraction serves both corners, as in the flow's own final report
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final.spef
}

# unconstrained endpoints and other gaps, for the log
check_setup -verbose

foreach corner {slow fast} {
  report_checks -scenes $corner -path_delay max -format slack_only -digits 4 > $folder/setup_$corner.rpt
  report_checks -scenes $corner -path_delay min -format slack_only -digits 4 > $folder/hold_$corner.rpt
}

check_antennas
drt::check_drc -output_file $folder/drc.rpt
