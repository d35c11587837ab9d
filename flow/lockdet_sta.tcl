# ==============================================================================
# lockdet_sta.tcl   Routed lock detector at one Liberty corner
# ==============================================================================
# Each run loads one Liberty file alone, so that no clock latency of one
# corner is mixed with another.
read_liberty $::env(LOCKDET_LIBERTY)
read_verilog $::env(LOCKDET_NETLIST)
link_design lockdet
read_sdc $::env(LOCKDET_SDC)
read_spef $::env(LOCKDET_SPEF)

set sta_recovery_removal_checks_enabled 1
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Checks
puts "liberty $::env(LOCKDET_LIBERTY)"
report_checks -path_delay $::env(LOCKDET_DELAY) -format full_clock_expanded -digits 4
report_worst_slack -$::env(LOCKDET_DELAY) -digits 4
report_power -digits 6
