read_liberty $env(STA_LIBERTY)
read_verilog $env(STA_NETLIST)
link_design sar_ctrl

read_sdc $env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $env(STA_SPEF)

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# checks
check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
