set report $::env(REPORTS_DIR)/6_corners.rpt

# the slack is judged here, so the 5% derate of the SDC is set again rather than trusted to write_sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# logic cells, without fill and taps
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} {
    incr cells
  }
}
set stream [open $report w]
puts $stream "cells $cells"
puts $stream "registers [llength [all_registers]]"
close $stream

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "\n== corner $corner $check"
    close $stream
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded -digits 4 >> $report
  }
}

set stream [open $report a]
puts $stream "\n== end"
close $stream
