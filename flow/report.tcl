# Sequencer timing at one corner

read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_SPEF)
set_propagated_clock [all_clocks]

# Derate 5% early and late
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# Write the sections
puts "== units"
report_units
puts "== annotation"
report_parasitic_annotation
puts "== constraints"
check_setup -verbose
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators
puts "== setup"
report_checks -path_delay max -format full_clock_expanded -digits 3
puts "== hold"
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "== gating setup"
report_checks -path_delay max -to [get_pins clock_gate/B] -format full_clock_expanded -digits 3
puts "== gating hold"
report_checks -path_delay min -to [get_pins clock_gate/B] -format full_clock_expanded -digits 3
puts "== worst"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
puts "== end"
