read_lef $::env(TECH_LEF)
read_lef $::env(SC_LEF)
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef $::env(RESULTS)/6_final.spef
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
puts "slack_setup = $setup"
puts "slack_hold = $hold"
