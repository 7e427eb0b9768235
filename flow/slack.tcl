# worst slack at one Liberty corner
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

# Apply the 5% derate on every delay, early paths faster and late paths slower.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_checks -path_delay max -format full_clock_expanded > $::env(CORNER_REPORT).setup.rpt
report_checks -path_delay min -format full_clock_expanded > $::env(CORNER_REPORT).hold.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
exit
