# sta.tcl: worst setup and hold slack of the routed nowla_cal at one corner, with the SDC's
# 5% derate and the extracted parasitics. Run by flow/run_flow.py in openroad, once for
# the slow and once for the fast corner (one corner loaded at a time).
# env: NOWLA_CORNER, NOWLA_LIBS, NOWLA_ODB, NOWLA_SPEF (empty: placement estimate),
# NOWLA_SDC, PLATFORM_DIR. Prints `STA corner setup_ns hold_ns` and `STA END`.
set corner $::env(NOWLA_CORNER)
foreach lib $::env(NOWLA_LIBS) { read_liberty $lib }
read_db $::env(NOWLA_ODB)
if {$::env(NOWLA_SPEF) ne ""} {
  read_spef $::env(NOWLA_SPEF)
} else {
  source $::env(PLATFORM_DIR)/setRC.tcl
  estimate_parasitics -placement
}
read_sdc $::env(NOWLA_SDC)
set_propagated_clock [all_clocks]
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set setup [expr {[sta::worst_slack_cmd max] * 1e9}]
set hold  [expr {[sta::worst_slack_cmd min] * 1e9}]
puts [format "STA %s %.4f %.4f" $corner $setup $hold]
puts "STA END"
