# Sign-off figures of the routed logic at one corner, written as `name = value` lines to
# $WK_OUT, with the worst paths beside it in $WK_OUT.paths. Run by flow/run.sh, once a corner.
read_db $::env(WK_ODB)
read_liberty $::env(WK_LIB)
read_sdc $::env(WK_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(WK_SPEF)

# every driver with a load must carry the extraction (unused inputs, tie cells and the
# tree's dummy loads drive nothing)
report_parasitic_annotation -report_unannotated > $::env(WK_OUT).annotation
set lines [split [read [open $::env(WK_OUT).annotation]] "\n"]
if {![regexp {^Found (\d+) unannotated drivers} [lindex $lines 0] -> listed]} {
  error "no annotation summary in $::env(WK_OUT).annotation"
}
set names [lmap line [lrange $lines 1 $listed] {string trim $line}]
if {[lsearch -exact $names {}] >= 0 || ![regexp {^Found (\d+) partially unannotated drivers} \
      [lindex $lines [expr {$listed + 1}]] -> partial]} {
  error "$::env(WK_OUT).annotation: list of $listed drivers not read"
}
set unannotated 0
foreach name $names {
  set driver [get_pins -quiet $name]
  if {$driver eq ""} {
    set net [get_nets -quiet $name]
  } else {
    set net [get_nets -quiet -of_objects $driver]
  }
  if {$net eq "" || $net eq "NULL"} {
    continue
  }
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  foreach port [get_ports -quiet -of_objects $net] {
    if {[get_property $port direction] eq "output"} {
      incr loads
    }
  }
  if {$loads > 0} {
    incr unannotated
  }
}
incr unannotated $partial

# every register on a clock: a lost clock leaves its paths untimed, not failing
set unclocked 0
foreach pin [all_registers -clock_pins] {
  if {[llength [get_property $pin clocks]] == 0} {
    incr unclocked
  }
}

# paths for the reader
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} > $::env(WK_OUT).paths
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} >> $::env(WK_OUT).paths
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(WK_OUT).paths

# cells, physical-only ones apart
set block [ord::get_db_block]
set cells 0
set area 0.0
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} {
    continue
  }
  incr cells
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set die [$block getDieArea]

set out [open $::env(WK_OUT) w]
puts $out "corner = $::env(WK_CORNER)"
puts $out "unannotated_drivers = $unannotated"
puts $out "unclocked_registers = $unclocked"
puts $out [format "setup_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts $out [format "hold_slack_ns = %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts $out "slew_violations = [sta::max_slew_violation_count]"
puts $out "capacitance_violations = [sta::max_capacitance_violation_count]"
puts $out "fanout_violations = [sta::max_fanout_violation_count]"
puts $out "antenna_violations = [check_antennas -report_file $::env(WK_OUT).antenna]"
puts $out "cells = $cells"
puts $out [format "cell_area_um2 = %.1f" $area]
puts $out [format "die_width_um = %.2f" [expr {double([$die dx]) / $dbu}]]
puts $out [format "die_height_um = %.2f" [expr {double([$die dy]) / $dbu}]]
close $out
