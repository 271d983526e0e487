# Pin types whose values come from the test's ::limit array
source [file dirname [info script]]/good.tcl

pintype limit {
  set logic_high_name      vdd
  set logic_low_name       vss
  set logic_high_threshold $::limit(logic_high_threshold)
  set logic_low_threshold  $::limit(logic_low_threshold)
  set prop_delay_level     $::limit(prop_delay_level)
  set numsteps_slew        $::limit(numsteps_slew)
  set smallest_slew        $::limit(smallest_slew)
  set largest_slew         $::limit(largest_slew)
  set numsteps_load        $::limit(numsteps_load)
  set smallest_load        $::limit(smallest_load)
  set largest_load         $::limit(largest_load)
}

pintype listed -parent limit {
  set explicit_points_slew $::limit(explicit_points_slew)
}
