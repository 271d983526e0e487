# Unknown parameter four lines into a pin type body
source [file dirname [info script]]/good.tcl

pintype typo -parent base {
  set logic_high_threshold 0.8
  set logic_low_threshold  0.2

  set prop_delay_levle     0.5
}
