# Routed block at one Liberty corner, timed with the committed SDC

set corner $::env(TIMING_CORNER)
set report $::env(REPORTS_DIR)/7_timing_$corner.rpt

read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# slack, then every constraint hole
report_worst_slack -max -digits 4 > $report
report_worst_slack -min -digits 4 >> $report
check_setup -verbose >> $report
