# ============================================================
# characterise_csm.tcl  CSM table files of the CI sample
# ============================================================
# usage: cupring flows/characterise_csm.tcl ?CORNER? ?CELL_LIST?
# Writes build/models/CORNER/CELL.FROM-TO.csm.json for every arc whose
# CELL.inst describes a CSM. Arcs without one stand on signoff/pending.

read_configuration config/configure.tcl

set corner    [expr {$argc > 0 ? [lindex $argv 0] : [lindex [active_pvts] 0]}]
set cell_list [expr {$argc > 1 ? [lindex $argv 1] : "config/cells.ci"}]
if {$corner ni [active_pvts]} { error "operating condition $corner is not in active_pvts {[active_pvts]}" }

foreach cell [read_cell_list $cell_list] {
  read_cell $cell config/$cell.inst
  annotate_cell -cell $cell
  set count [characterise_csm -corner $corner -cell $cell -pending signoff/pending]
  puts "$cell at $corner: $count CSM arcs"
}
