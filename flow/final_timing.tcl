# Routed timing of cal_sequencer at one corner, with the flow's parasitics

read_liberty $::env(FINAL_LIBERTY)
read_db $::env(FINAL_RESULTS)/6_final.odb
read_sdc $::env(FINAL_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FINAL_RESULTS)/6_final.spef

# Set the derate here as well, so the figures carry it whatever the SDC holds.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set corner $::env(FINAL_CORNER)
check_setup -verbose > $::env(FINAL_OUT)/check_setup_$corner.rpt
report_checks -path_delay max -group_path_count 5 -digits 4 > $::env(FINAL_OUT)/setup_$corner.rpt
report_checks -path_delay min -group_path_count 5 -digits 4 > $::env(FINAL_OUT)/hold_$corner.rpt

puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
