# ------------------------------------------------------------------------------
# timing.tcl    slack of the routed sdm_logic at one corner
# ------------------------------------------------------------------------------

read_db      $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc     $::env(FLOW_SDC)

# ------------------------------------------------------------------------------
# parasitics
# ------------------------------------------------------------------------------

# The kit's rules hold one nominal corner, so wire R and C are scaled by
# FLOW_RC_FACTOR (1.11 slow, 0.89 fast).
set factor $::env(FLOW_RC_FACTOR)
define_process_corner -ext_model_index 0 X
adjust_rc -res_factor $factor -cc_factor $factor -gndc_factor $factor
extract_parasitics -ext_model_file $::env(FLOW_RULES)
write_spef $::env(FLOW_SPEF)
read_spef  $::env(FLOW_SPEF)

set_propagated_clock [all_clocks]

# ------------------------------------------------------------------------------
# report
# ------------------------------------------------------------------------------

report_units

puts "check_setup begin"
check_setup -verbose
puts "check_setup end"

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
