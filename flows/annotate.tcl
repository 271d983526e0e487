# ============================================================
# annotate.tcl  Prepared pad netlist back-annotated from its extraction
# ============================================================
# usage: cupring flows/annotate.tcl
# Reads the extraction and schematic of flows/extract.tcl and the tt prepared
# netlist; rerun `PDK_ROOT=... cupring flows/extract.tcl` if they are missing.

set cell      sky130_fd_io__top_gpiov2
set extracted build/extracted/$cell.spice
set schematic build/schematic/$cell.spice
set prepared  build/netlist/tt/$cell.spice
set output    build/netlist/annotated/tt/$cell.spice

foreach input [list $extracted $schematic $prepared] {
  if {![file exists $input]} { error "$input is missing; run flows/extract.tcl first" }
}

set start [clock milliseconds]
file mkdir [file dirname $output]
set figures [annotate_netlist -extracted $extracted \
                              -schematic $schematic \
                              -prepared  $prepared \
                              -cell      $cell \
                              -output    $output]

# Figures for the log
foreach key {by_name by_case by_propagation by_elimination chosen folded folded_total
             not_placed not_placed_total extracted_total annotated_total copies
             mos_groups mos_devices} {
  puts [format "%-18s = %s" $key [dict get $figures $key]]
}
set top_nets [dict get $figures top_nets]
foreach net {PAD OUT IN OE_N} {
  set value [expr {[dict exists $top_nets $net] ? [dict get $top_nets $net] : 0}]
  puts [format "%-18s = %s" "C($net)" $value]
}
puts [format "%-18s = %.2f s" run_time [expr {([clock milliseconds] - $start) / 1000.0}]]
