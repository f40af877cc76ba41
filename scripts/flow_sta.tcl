# CORNER
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C
  fast sg13g2_stdcell_fast_1p32V_m40C
}
foreach name {FLOW_CORNER FLOW_RESULTS PDK_ROOT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    error "flow_sta.tcl: $name is not set"
  }
}
set corner $::env(FLOW_CORNER)
if { ![dict exists $libraries $corner] } {
  error "flow_sta.tcl: no corner $corner, only [dict keys $libraries]"
}
set liberty $::env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/[dict get $libraries $corner].lib
set results $::env(FLOW_RESULTS)
foreach file [list $liberty $results/6_final.odb $results/6_final.spef] {
  if { ![file isfile $file] } {
    error "flow_sta.tcl: $file is missing"
  }
}

# DESIGN
read_liberty $liberty
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC measures the port budgets on the built tree, so it is read with the tree marked built.
set ::clock_tree_built 1
read_sdc [file join [file dirname [info script]] .. flow trim_engine constraint.sdc]
set_propagated_clock [all_clocks]

# ANNOTATION
# The tree's dummy loads drive no net, so they are left out of the count of drivers that the SPEF
# missed.
puts "FLOW STA corner $corner [file tail $liberty]"
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set listing [sta::redirect_string_end]
puts -nonewline $listing
set block [ord::get_db_block]
set unannotated 0
foreach line [split $listing "\n"] {
  set name [string trim $line]
  if { $name eq "" || [string match "Found *" $name] } {
    continue
  }
  set terminal [$block findITerm $name]
  if { $terminal ne "NULL" && [$terminal getNet] eq "NULL" } {
    continue
  }
  incr unannotated
}
puts "FLOW SPEF unannotated $unannotated"

# TIMING
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -fields {slew cap fanout} -digits 3
report_checks -path_delay min -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# ANTENNAS
check_antennas -verbose

# SIZE
set micron [$block getDbUnitsPerMicron]
set cells 0
set cell_area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [$master isFiller] } {
    continue
  }
  incr cells
  set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / $micron / $micron }]
}
set core [$block getCoreArea]
set core_area [expr { double([$core dx]) * [$core dy] / $micron / $micron }]
puts "FLOW SIZE cells $cells cell_area_um2 [format %.1f $cell_area] core_area_um2 [format %.1f $core_area]"
