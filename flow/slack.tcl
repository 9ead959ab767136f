# ROUTED DESIGN
# Only this corner's Liberty is read, so no other corner's delays reach the clock tree.
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

# WORST SLACK
puts "setup_slack = [worst_slack -max]"
puts "hold_slack = [worst_slack -min]"
