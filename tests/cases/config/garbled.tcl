# Pin type body whose brace is never closed
source [file dirname [info script]]/good.tcl

pintype broken -parent base {
  set prop_delay_level 0.5

