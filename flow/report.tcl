set platform $env(FLOW_HOME)/platforms/ihp-sg13g2
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

proc fail { message } {
  puts stderr "flow: $message"
  exit 1
}

# DESIGN
define_corners slow fast
foreach {corner library} $libraries {
  read_liberty -corner $corner $platform/lib/$library
}
read_db $env(RESULTS)/6_final.odb
read_sdc $env(RESULTS)/6_final.sdc
read_spef $env(RESULTS)/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set sta_recovery_removal_checks_enabled 1

# SLACK
# An untimed design reports an infinite slack, which must not pass.
set worst ""
foreach corner {slow fast} {
  foreach {check direction} {setup -max hold -min} {
    set slack [sta::worst_slack -corner $corner $direction]
    if { ![string is double -strict $slack] || abs($slack) > 1000.0 } {
      fail "no timed path for $check at $corner (slack $slack)"
    }
    puts [format "%s_slack_%s_ns = %.3f" $check $corner $slack]
    if { $worst eq "" || $slack < $worst } {
      set worst $slack
    }
  }
}
puts [format "worst_slack_ns = %.3f" $worst]

# ROUTING
# The detailed router lists one 'violation type' line per marker it leaves.
set drc_report $env(REPORTS)/5_route_drc.rpt
if { ![file exists $drc_report] } {
  fail "no detailed-route report $drc_report"
}
set stream [open $drc_report]
set markers [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream
set antennas [check_antennas]
puts "route_markers = $markers"
puts "antenna_violations = $antennas"
puts "route_violations = [expr { $markers + $antennas }]"

# SIZE
set block [ord::get_db_block]
set cells 0
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] || [$master getType] eq "CORE_SPACER" } {
    continue
  }
  incr cells
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set die [$block getDieArea]
puts "cell_count = $cells"
puts [format "cell_area_um2 = %.1f" [expr { $area / $units / $units }]]
puts [format "die_area_um2 = %.1f" [expr { [$die dx] * [$die dy] / double($units) / $units }]]
