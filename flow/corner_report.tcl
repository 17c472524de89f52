# Worst paths of each corner, for the flow bench
# With both corners in one session OpenSTA mixes their latencies on the generated word clock
# (a slow launch against a fast capture), so each corner is timed in a session of its own on the
# final database, its extracted parasitics and the constraints as they stand here.
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set constraints $::env(OBJECTS_DIR)/6_finish_corners.sdc
write_sdc -no_timestamp $constraints
close [open $report w]

foreach corner $::env(CORNERS) {
  set script $::env(OBJECTS_DIR)/6_finish_corner_$corner.tcl
  set channel [open $script w]
  puts $channel "define_corners $corner"
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    puts $channel "read_liberty -corner $corner $library"
  }
  puts $channel "read_db $::env(RESULTS_DIR)/6_final.odb"
  puts $channel "read_sdc $constraints"
  puts $channel "set_propagated_clock \[all_clocks\]"
  puts $channel "read_spef $::env(RESULTS_DIR)/6_final.spef"
  foreach side {max min} {
    puts $channel "set header \[open $report a\]"
    puts $channel "puts \$header {\n=========================================================================="
    puts $channel "finish report_checks -path_delay $side -corner $corner"
    puts $channel "--------------------------------------------------------------------------}"
    puts $channel "close \$header"
    puts $channel "report_checks -path_delay $side -corner $corner -group_path_count 3\
      -fields {slew cap input net fanout} -format full_clock_expanded >> $report"
  }
  close $channel
  exec $::env(OPENROAD_EXE) -exit -no_init -no_splash -threads 1 $script >@ stdout 2>@ stderr
}
