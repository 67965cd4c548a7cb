# Timing of the routed ambrez_cal at the slow and the fast corner, from the stock flow's final
# database, the project's SDC (flow/constraint.sdc, 5% derate) and the flow's extracted
# parasitics, with the clock tree propagated.
# Prints the worst setup and hold slack of each corner, for flow/run.sh to take the worst.
read_db $::env(RESULTS_DIR)/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_sdc $::env(SDC_FILE)
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  puts [format "slack %s setup %.4f hold %.4f" $corner \
          [sta::worst_slack -max -scene $corner] [sta::worst_slack -min -scene $corner]]
}
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
exit
