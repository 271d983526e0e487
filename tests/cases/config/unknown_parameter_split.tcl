# Unknown parameter in a pin type whose header is split over two lines
source [file dirname [info script]]/good.tcl

pintype typo \
    -parent base {
  set logic_high_threshold 0.8
  set prop_delay_levle     0.5
}
