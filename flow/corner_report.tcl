# Timing, area and power of the routed ew_cal with one Liberty corner loaded

set liberty $::env(REPORT_LIBERTY)
set results $::env(REPORT_RESULTS)
set report $::env(REPORT_FILE)

read_liberty $liberty
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef

# Parsed figures
# report_worst_slack covers recovery and removal too, so the POR_N bound shows up in the max figure
tee -file $report {report_worst_slack -max -digits 4}
tee -append -file $report {report_worst_slack -min -digits 4}
tee -append -file $report {report_design_area}
tee -append -file $report {report_power}

# Paths and checks for the log
report_parasitic_annotation -report_unannotated
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_checks -path_delay max -group_path_count 3 -digits 4
report_checks -path_delay min -group_path_count 3 -digits 4
