# OpenSTA on the routed mudsit_cal at one flow corner, with the flow's extracted parasitics
set corner $::env(MUDSIT_CORNER)
set report $::env(REPORTS_DIR)/mudsit_timing_$corner.rpt
file delete -force $report

foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set ::clock_tree_built 1
source $::env(MUDSIT_SDC)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

# The bench reads only this file, which is written last
puts "corner $corner"
report_tns -digits 4 > $report.part
report_worst_slack -max -digits 4 >> $report.part
report_worst_slack -min -digits 4 >> $report.part
file rename $report.part $report
exit
