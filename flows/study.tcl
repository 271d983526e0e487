# ============================================================
# study.tcl  Pad sample grids of one netlist against the kit
# ============================================================
# usage: cupring flows/study.tcl plain|extracted|annotated|custom|active|active_waveform ?CORNER? ?OUT_SLEWS?
# The extracted netlist comes from flows/extract.tcl, the annotated one
# from flows/annotate.tcl; custom, active and active_waveform are the
# plain netlist with OUT driven by that driver mode, the active ones at
# OUT_SLEWS (seconds) when given. Not run in CI.

set netlist [lindex $argv 0]
set corner  [expr {$argc > 1 ? [lindex $argv 1] : "tt"}]
if {$argc > 2} { set ::out_slews [lindex $argv 2] }
set cell    sky130_fd_io__top_gpiov2

# Each netlist is held to its own bound against the kit
switch -- $netlist {
  plain     { set inst config/$cell.inst;                 set bound 25 }
  extracted { set inst config/study/$cell.extracted.inst; set bound 10 }
  annotated { set inst config/study/$cell.annotated.inst; set bound 10 }
  custom    { set inst config/study/$cell.custom.inst;    set bound 25 }
  active    { set inst config/study/$cell.active.inst;    set bound 25 }
  active_waveform { set inst config/study/$cell.active_waveform.inst; set bound 25 }
  default   { error "usage: cupring flows/study.tcl plain|extracted|annotated|custom|active|active_waveform ?CORNER? ?OUT_SLEWS?" }
}

read_configuration config/configure.tcl
read_cell           $cell $inst
annotate_cell -cell $cell
compare_grids       -corner $corner -cell $cell -bound $bound
write_nldm_report   -corner $corner -cell $cell build/study/$corner/$cell.$netlist.txt
write_kit_histogram -corner $corner -cell $cell build/study/$corner/$cell.$netlist.kit
