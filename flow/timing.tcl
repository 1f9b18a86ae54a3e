# ---------------------------------------------------------------------------
# timing.tcl  worst slack of the routed controller at each corner
# ---------------------------------------------------------------------------
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

set clock_period $::env(TIMING_PERIOD)
set ::clock_tree_built 1
source $::env(CONTROLLER_SDC)

# ===========================================================================
# Report
# ===========================================================================
# The report is written aside and renamed at the end, so a session that
# stops half way leaves no report behind.
set report $::env(TIMING_REPORT)
set partial $report.partial
file delete -force $report $partial

proc section {path title} {
  set channel [open $path a]
  puts $channel "\n=========================================================================="
  puts $channel $title
  puts $channel "--------------------------------------------------------------------------"
  close $channel
}

set channel [open $partial w]
puts $channel "clock period $clock_period ns"
close $channel

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    section $partial "$check $corner"
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $partial
  }
}

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    section $partial "worst $check path $corner"
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap fanout} -digits 4 >> $partial
  }
}

file rename $partial $report
