# ============================================================
# signoff_loads.tcl  signoff's PAD items against the flow's own load
# ============================================================
# usage: cupring flows/signoff_loads.tcl ?CORNER? ?REPORT? ?INST?
# Reads signoff's report.json (build/signoff/cupring/report.json unless
# named) after a `signoff run`, and for each failed arcs item of a table
# that drives PAD runs the flow's own deck at the slew signoff used with
# the index value signoff placed taken as the external load, on the netlist
# that INST (the pad's own CELL.inst unless named) describes. Prints one
# pending row per item. Not run in CI.

set corner [expr {$argc > 0 ? [lindex $argv 0] : "tt"}]
set path   [expr {$argc > 1 ? [lindex $argv 1] : "build/signoff/cupring/report.json"}]
set cell   sky130_fd_io__top_gpiov2
set inst   [expr {$argc > 2 ? [lindex $argv 2] : "config/$cell.inst"}]

source [file join [file dirname [info script]] lib signoff_items.tcl]
read_configuration config/configure.tcl
read_cell $cell $inst
annotate_cell -cell $cell

set items [failed_items_driving [read_signoff_report $path] $cell $corner PAD]
if {![llength $items]} { error "no failed arcs item of a table that drives PAD in $path" }

# The flow's own runs, one deck an input pin
set own {}
foreach from [lsort -unique [lmap item $items { lindex $item 1 }]] {
  set points [lmap item $items { if {[lindex $item 1] ne $from} continue; list [lindex $item 3] [lindex $item 4] }]
  set results [nldm_points -corner $corner -cell $cell -from $from -to PAD -points $points]
  foreach point $points result $results { dict set own $from $point $result }
}

foreach item $items {
  lassign $item name from table slew load table_ps ngspice_ps
  set flow_ps [expr {[dict get $own $from [list $slew $load] $table] * 1e12}]
  puts [format "cupring:arcs:%s  tool: signoff places the index %.4g pF as the load on PAD, which already holds the pad's own capacitance, and its ngspice gives %.1f ps where the table gives %.1f ps; the flow's own run at %.4g pF external gives %.1f ps (%+.2f %% from signoff's); the flow's between-point runs at the correct external load stand in" \
      $name [expr {$load * 1e12}] $ngspice_ps $table_ps [expr {$load * 1e12}] $flow_ps \
      [expr {100.0 * ($flow_ps - $ngspice_ps) / $ngspice_ps}]]
}
