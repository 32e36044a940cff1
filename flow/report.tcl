# LAYOUT AND CONSTRAINTS
# One Liberty corner a session, so that no clock's latency mixes corners.
read_liberty $::env(ALMQUAD_LIBERTY)
read_db $::env(ALMQUAD_RESULTS)/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(ALMQUAD_SDC)
read_spef $::env(ALMQUAD_RESULTS)/6_final.spef
puts "Parasitics from 6_final.spef"
report_parasitic_annotation

if {$::env(ALMQUAD_CORNER) ne "typical"} {
  report_worst_slack -max -digits 3
  report_worst_slack -min -digits 3
  report_checks -path_delay max -format full_clock_expanded -digits 3
  report_checks -path_delay min -format full_clock_expanded -digits 3
  report_check_types -max_slew -max_capacitance -max_fanout -violators
  exit
}

# AREA AND CELLS
set block [ord::get_db_block]
set microns [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller] || [$master getType] eq "CORE_WELLTAP"} continue
  if {[string match *decap* [$master getName]]} continue
  incr cells
}
puts [format "Core area %.1f um^2" [expr {double([$core dx]) * [$core dy] / $microns / $microns}]]
puts "Cells $cells"

# POWER IN LOCK
# The feedback clock runs at the reference frequency in lock, and pclk is taken at 50 MHz too,
# because the load watch of the reference monitor needs it running. In lock the bus is idle and
# the resets and configuration inputs are static, early alternates about every other cycle and the
# duty comparator's decision about one cycle in ten. OpenSTA carries the activity through the
# logic and the registers.
create_clock -name fb_clk -period 20.0 [get_ports fb_clk]
create_clock -name pclk -period 20.0 [get_ports pclk]
set_propagated_clock [all_clocks]
set_power_activity -input -activity 0.0
set_power_activity -input_ports [get_ports early] -activity 0.5
set_power_activity -input_ports [get_ports duty_high] -activity 0.1
report_power -digits 6
