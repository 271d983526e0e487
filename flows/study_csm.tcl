# ============================================================
# study_csm.tcl  CSM of a cell from a study description
# ============================================================
# usage: cupring flows/study_csm.tcl CELL INST ?CORNER?
# Extracts every CSM arc that INST describes and writes its table file
# under build/models/CORNER, with the verdicts held to signoff/pending. A
# model refused by its fit checks is written to
# build/study/CORNER/CELL.ARC.refused.csm.json instead, for the structure
# study to play, and stays off build/models. Not run in CI.

if {$argc < 2} { error "usage: cupring flows/study_csm.tcl CELL INST ?CORNER?" }
lassign $argv cell inst
set corner [expr {$argc > 2 ? [lindex $argv 2] : "tt"}]

read_configuration config/configure.tcl
read_cell          $cell $inst
annotate_cell -cell $cell
set count [characterise_csm -corner $corner -cell $cell -pending signoff/pending -refused build/study/$corner]
puts "$cell at $corner: $count CSM arcs"
