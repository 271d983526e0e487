# Pin type whose parent does not exist
source [file dirname [info script]]/good.tcl

pintype orphan -parent nobody {
  set prop_delay_level 0.5
}
