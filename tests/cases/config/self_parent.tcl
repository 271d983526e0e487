# Pin type that is its own parent
source [file dirname [info script]]/good.tcl

pintype narcissus -parent narcissus {
  set prop_delay_level 0.5
}
