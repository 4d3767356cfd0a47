# Routed timing at slow and fast

define_corners slow fast
read_liberty -corner slow $::env(LINQUAD_SLOW_LIB)
read_liberty -corner fast $::env(LINQUAD_FAST_LIB)
read_db $::env(LINQUAD_ODB)
read_sdc $::env(LINQUAD_SDC)

# Use the flow's own extraction at both corners
read_spef -corner slow $::env(LINQUAD_SPEF)
read_spef -corner fast $::env(LINQUAD_SPEF)
set_propagated_clock [all_clocks]

# Write every missing constraint, clock or loop to a report
check_setup -verbose > $::env(LINQUAD_REPORTS)/check_setup.rpt

# Report worst paths per corner
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set report $::env(LINQUAD_REPORTS)/timing_${check}_${corner}.rpt
    report_checks -scenes $corner -path_delay $delay -format full_clock_expanded \
      -fields {slew cap fanout} -digits 4 > $report
    set slack [sta::worst_slack -$delay -corner $corner]
    puts "linquad: slack $check $corner [format %.4f $slack]"
  }
}

# Sum the standard cells, fillers aside
set count 0
set area 0.0
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if { [$master getType] == "CORE_SPACER" } {
    continue
  }
  incr count
  set area [expr { $area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu }]
}
puts "linquad: cells $count [format %.2f $area]"
