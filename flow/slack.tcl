# Corner slack of the routed block

# read the routed block
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILE)
read_liberty -corner fast $::env(FAST_LIB_FILE)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
# The flow extracts one RC corner, so the same parasitics serve both corners.
read_spef $::env(RESULTS)/6_final.spef

# report each corner
foreach corner {slow fast} {
  puts "corner_slack $corner setup [worst_slack -max -corner $corner]"
  puts "corner_slack $corner hold [worst_slack -min -corner $corner]"
}

# report the power activity
# The flow sets no activity, so report_power uses OpenSTA's default on every input.
puts "input_activity [get_property [get_ports comp] activity]"
puts "clock_period_ns [get_property [get_clocks clk] period]"
