read_liberty $::env(TIMING_LIB)
read_db $::env(ODB)
read_spef $::env(SPEF)

set ::clock_tree_built 1
source $::env(SAR_SDC_FILE)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Unconstrained endpoints would hide paths from the slack
check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks

if {$::env(TIMING_CHECK) eq "setup"} {
  report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4
  report_worst_slack -max -digits 4
} else {
  report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4
  report_worst_slack -min -digits 4
}
