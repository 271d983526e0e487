# ============================================================
# study_characterise.tcl  CI characterisation of the pad on a study netlist
# ============================================================
# usage: cupring flows/study_characterise.tcl annotated|extracted ?CORNER?
# Runs the pad as the CI flow would on that netlist, refinement included,
# under the 10 % bound for extracted netlists, to time it. Writes reports
# and libraries under build/study only. Not run in CI.

set netlist [lindex $argv 0]
set corner  [expr {$argc > 1 ? [lindex $argv 1] : "tt"}]
set cell    sky130_fd_io__top_gpiov2
if {$netlist ni {annotated extracted}} {
  error "usage: cupring flows/study_characterise.tcl annotated|extracted ?CORNER?"
}

# A missed arc needs a pending row, which a study has none of
file mkdir build/study/$corner
set pending build/study/$corner/$cell.$netlist.pending
set handle [open $pending w]
close $handle

read_configuration config/configure.tcl
read_cell $cell config/study/$cell.$netlist.inst
annotate_cell -cell $cell
characterise_nldm -corner $corner -cell $cell -pending $pending -bound 10
write_nldm_report -corner $corner -cell $cell build/study/$corner/$cell.$netlist.flow.txt
write_liberty -corner $corner -cell $cell build/study/$corner/$cell.$netlist.lib
