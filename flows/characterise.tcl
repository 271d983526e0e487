# ============================================================
# characterise.tcl  NLDM Liberty of the CI sample
# ============================================================
# usage: cupring flows/characterise.tcl ?CORNER? ?CELL_LIST?

read_configuration config/configure.tcl

# The first active operating condition unless one is named
set corner    [expr {$argc > 0 ? [lindex $argv 0] : [lindex [active_pvts] 0]}]
set cell_list [expr {$argc > 1 ? [lindex $argv 1] : "config/cells.ci"}]
if {$corner ni [active_pvts]} { error "operating condition $corner is not in active_pvts {[active_pvts]}" }

foreach cell [read_cell_list $cell_list] {
  read_cell $cell config/$cell.inst
  annotate_cell -cell $cell
  characterise_nldm -corner $corner -cell $cell -pending signoff/pending
  write_liberty     -corner $corner -cell $cell build/lib/$corner/$cell.lib
  write_nldm_report -corner $corner -cell $cell build/reports/$corner/$cell.nldm.txt
  if {[kit_compared -corner $corner -cell $cell]} {
    write_kit_histogram -corner $corner -cell $cell build/reports/$corner/$cell.kit
  }
  write_liberty -corner $corner -cell $cell -trial 1 build/trial/lib/$corner/$cell.lib
}
