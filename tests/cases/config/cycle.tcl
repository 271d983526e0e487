# Two pin types that inherit from each other
source [file dirname [info script]]/good.tcl

pintype chicken -parent egg {
  set prop_delay_level 0.5
}

pintype egg -parent chicken {
  set prop_delay_level 0.5
}
