set results $::env(RESULTS_DIR)
set platform $::env(PLATFORM_DIR)

define_corners slow fast
read_liberty -corner slow $platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $::env(CAL_CTRL_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# unrouted signal nets
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ne "SIGNAL"} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}

set antenna [check_antennas]

foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -group_path_count 1 -format full_clock_expanded -digits 4
  report_checks -path_delay min -scenes $corner -group_path_count 1 -format full_clock_expanded -digits 4
}

# standard-cell area without the fillers, and the die
set block [ord::get_db_block]
set dbu [expr {double([$block getDbUnitsPerMicron])}]
set cell_area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] eq "CORE_SPACER"} continue
  set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight] / ($dbu * $dbu)}]
}
set die [$block getDieArea]
set die_area [expr {([$die xMax] - [$die xMin]) * ([$die yMax] - [$die yMin]) / ($dbu * $dbu)}]
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "die_area_um2 = [format %.1f $die_area]"

puts "unrouted_nets = $unrouted"
puts "antenna_violations = $antenna"

# worst slack at each corner on its own
foreach corner {slow fast} {
  foreach min_max {max min} {
    set ends [find_timing_paths -path_delay $min_max -scenes $corner -sort_by_slack -group_path_count 1]
    if {[llength $ends] == 0} {
      puts "no $min_max path at the $corner corner"
      exit 1
    }
    puts "worst slack $min_max $corner [sta::format_time [[lindex $ends 0] slack] 4]"
  }
}
