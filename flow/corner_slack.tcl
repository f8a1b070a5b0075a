# Worst setup and hold slack of the routed sequencer at one corner, alone in its session
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)

# wire parasitics from the kit's extraction rules, scaled for the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
adjust_rc -res_factor $::env(FLOW_RC_FACTOR) -cc_factor $::env(FLOW_RC_FACTOR) -gndc_factor $::env(FLOW_RC_FACTOR)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
