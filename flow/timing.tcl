# one corner a session, so a clock's latency never mixes the slow and fast views
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_RESULTS)/6_final.sdc
read_spef $::env(FLOW_RESULTS)/6_final.spef

# 5% derate on every cell and wire
set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "endpoints [llength [sta::endpoints]]"
