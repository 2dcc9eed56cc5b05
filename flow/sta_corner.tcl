# Timing of the routed cdr_ctrl at one corner loaded alone (SKACQ_STA_CORNER = slow or fast), run
# by the stock flow's `make run` in the flow's own environment: that corner's Liberty only, the
# final database, the parasitics that the flow extracted from the routed wires, the project's SDC
# with the clock tree built. Writes REPORTS_DIR/7_sta_CORNER.rpt (OpenSTA's own report commands)
# and REPORTS_DIR/7_sta_CORNER.sdc (the constraints as read, for the clock and the derates); the
# report holds OpenSTA's check of unconstrained inputs and endpoints between two marker lines.
set corner $::env(SKACQ_STA_CORNER)
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef
set ::clock_tree_built 1
read_sdc $::env(SKACQ_SDC)

set rpt $::env(REPORTS_DIR)/7_sta_$corner.rpt
set sdc $::env(REPORTS_DIR)/7_sta_$corner.sdc
write_sdc $sdc
report_clock_properties > $rpt
report_worst_slack -max -digits 4 >> $rpt
report_worst_slack -min -digits 4 >> $rpt
# Every input with its delay and every endpoint constrained (no port left out of the SDC: the
# slack figures would not cover its paths); OpenSTA prints nothing between the markers when so.
set f [open $rpt a]; puts $f "check_setup begin"; close $f
check_setup -verbose -no_input_delay -unconstrained_endpoints >> $rpt
set f [open $rpt a]; puts $f "check_setup end"; close $f
report_checks -path_delay max -format full_clock_expanded -digits 2 >> $rpt
report_checks -path_delay min -format full_clock_expanded -digits 2 >> $rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $rpt
