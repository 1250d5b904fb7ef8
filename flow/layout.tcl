set results $::env(FLOW_RESULTS)

read_db $results/6_final.odb
set block [ord::get_db_block]

# inj must leave through a tri-state driver
set inj [$block findBTerm inj]
if { $inj == "NULL" } {
  error "the routed design has no port inj"
}
set drivers {}
foreach iterm [[$inj getNet] getITerms] {
  if { [$iterm getIoType] == "OUTPUT" } {
    lappend drivers [[[$iterm getInst] getMaster] getName]
  }
}
if { [llength $drivers] != 1 || ![string match sky130_fd_sc_hd__ebufn_* [lindex $drivers 0]] } {
  error "inj is driven by '$drivers', not by one ebufn"
}

# standard cells, fill and tap cells left out
set cells 0
set area 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if { [$master getType] ni {CORE_SPACER CORE_WELLTAP} } {
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight]}]
  }
}
set units [$block getDbUnitsPerMicron]

set antennas [check_antennas]

# figures
set out [open $::env(LAYOUT_FIGURES) w]
puts $out "cells = $cells"
puts $out [format "area_um2 = %.2f" [expr {double($area) / $units / $units}]]
puts $out "antennas = $antennas"
close $out
