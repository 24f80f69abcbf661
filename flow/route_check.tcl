# DRC and antenna check of the final routed layout, with its size

set results $::env(NESVO_RESULTS)
set checks $::env(NESVO_CHECKS)

read_db $results/6_final.odb
set block [ord::get_db_block]

# Routing DRC
drt::check_drc -output_file $checks/final_drc.rpt -marker_name final_drc
set drc_count -1
foreach category [$block getMarkerCategories] {
  if { [$category getName] eq "final_drc" } {
    set drc_count [$category getMarkerCount]
  }
}
if { $drc_count < 0 } {
  utl::error FLW 900 "check_drc left no marker category"
}
puts "final drc markers $drc_count"

# Antennas
check_antennas -report_file $checks/final_antennas.rpt

# Size
set logic_cells 0
set all_cells 0
foreach inst [$block getInsts] {
  incr all_cells
  if { ![regexp {__(fill|decap|tapvpwrvgnd)_} [[$inst getMaster] getName]] } {
    incr logic_cells
  }
}
set die [$block getDieArea]
set dbu [$block getDefUnits]
puts [format "die %.2f x %.2f um" \
  [expr { double([$die dx]) / $dbu }] [expr { double([$die dy]) / $dbu }]]
puts "cells $logic_cells logic, $all_cells with fill and taps"
