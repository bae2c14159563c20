# SLACK AT EACH CORNER
# Timed with the SDC's derate, then again without it, so that the report shows
# the derate at work. The flow's metrics are taken before the derate is removed.
proc write_corner_slack { channel derate } {
  foreach corner $::env(CORNERS) {
    set setup [sta::worst_slack -max -scene $corner]
    set hold [sta::worst_slack -min -scene $corner]
    puts $channel [format "%-6s %-8s %12.4f %12.4f" $corner $derate $setup $hold]
  }
}

set channel [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $channel [format "%-6s %-8s %12s %12s" corner derate setup_ns hold_ns]
write_corner_slack $channel sdc
unset_timing_derate
write_corner_slack $channel none
close $channel
