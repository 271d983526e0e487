# ============================================================
# study.tcl  Pad sample grids of one netlist against the kit
# ============================================================
# usage: cupring flows/study.tcl plain|extracted|annotated|custom ?CORNER?
# The extracted netlist comes from flows/extract.tcl, the annotated one
# from flows/annotate.tcl; custom is the plain netlist with OUT driven by
# the custom driver mode. Not run in CI.

set netlist [lindex $argv 0]
set corner  [expr {$argc > 1 ? [lindex $argv 1] : "tt"}]
set cell    sky130_fd_io__top_gpiov2

# Each netlist is held to its own bound against the kit
switch -- $netlist {
  plain     { set inst config/$cell.inst;                 set bound 25 }
  extracted { set inst config/study/$cell.extracted.inst; set bound 10 }
  annotated { set inst config/study/$cell.annotated.inst; set bound 10 }
  custom    { set inst config/study/$cell.custom.inst;    set bound 25 }
  default   { error "usage: cupring flows/study.tcl plain|extracted|annotated|custom ?CORNER?" }
}

read_configuration config/configure.tcl
read_cell           $cell $inst
compare_grids       -corner $corner -cell $cell -bound $bound
write_nldm_report   -corner $corner -cell $cell build/study/$corner/$cell.$netlist.txt
write_kit_histogram -corner $corner -cell $cell build/study/$corner/$cell.$netlist.kit
