# Unknown command inside a pin type body
source [file dirname [info script]]/good.tcl

pintype typo -parent base {
  set logic_high_threshold 0.8

  sett prop_delay_level 0.5
}
