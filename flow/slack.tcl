# Worst setup and hold slack of the routed pzcal at the corner whose Liberty is in CORNER_LIB
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(PZCAL_ROOT)/flow/pzcal.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
