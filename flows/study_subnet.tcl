# ============================================================
# study_subnet.tcl  Output path alone, gate ramp, loop edges
# ============================================================
# usage: cupring flows/study_subnet.tcl plain|annotated|extracted ?CORNER?
# The flat extraction has no output path to run alone, so it runs the
# loop edges only. Not run in CI.

set netlist [lindex $argv 0]
set corner  [expr {$argc > 1 ? [lindex $argv 1] : "tt"}]
set cell    sky130_fd_io__top_gpiov2

switch -- $netlist {
  plain     { set inst config/$cell.inst }
  annotated { set inst config/study/$cell.annotated.inst }
  extracted { set inst config/study/$cell.extracted.inst }
  default   { error "usage: cupring flows/study_subnet.tcl plain|annotated|extracted ?CORNER?" }
}
source [file join [file dirname [info script]] lib reports.tcl]
read_configuration config/configure.tcl
read_cell $cell $inst
annotate_cell -cell $cell

# Deck text of a template with its {{key}} fields filled
proc render {template fields} {
  set handle [open $template]
  set text [read $handle]
  close $handle
  set map {}
  dict for {key value} $fields { lappend map "{{$key}}" $value }
  set text [string map $map $text]
  if {[regexp {\{\{[a-z_]+\}\}} $text field]} { error "$template: no value for $field" }
  return $text
}

set fixture [cell_fixture -corner $corner -cell $cell -tie {OE_N vss}]
dict set fixture corner $corner
set results {}

# ------------------------------------------------------------
# Output path alone and beside the pad
# ------------------------------------------------------------
if {$netlist ne "extracted"} {
  # Beside the pad on 11 x 11 points, alone on the 41 x 41 of a stage sweep
  set coarse [dict merge $fixture {pad_high 3.3 pad_step 0.33 out_high 1.8 out_step 0.18}]
  set sweep [dict merge $fixture {pad_high 3.3 pad_step 0.0825 out_high 1.8 out_step 0.045}]
  set beside [lindex [run_decks [list [list "$cell output path beside the pad $corner $netlist" \
      [render decks/study/opath_beside_pad.sp $coarse] {worst_difference largest_current level_od}]]] 0]
  set levels {}
  foreach name {dm_h2 dm_h1 dm_h0 dm_hn2 dm_hn1 dm_hn0 hld_n hld_ovr od} {
    dict set levels level_$name [format %.6g [dict get $beside level_$name]]
  }
  set alone [lindex [run_decks [list [list "$cell output path alone $corner $netlist" \
      [render decks/study/opath_alone.sp [dict merge $sweep $levels]] {largest_current}]]] 0]
  lappend results "opath_levels $levels"
  lappend results [format "opath_beside_pad 11 x 11 largest PAD current %.6g A, worst difference alone against whole %.6g A" \
      [dict get $beside largest_current] [dict get $beside worst_difference]]
  lappend results [format "opath_alone 41 x 41 largest PAD current %.6g A" [dict get $alone largest_current]]

  # Segment gate PU_H_N[3] forced from 3.3 V to 0 with OUT low and PAD at 0
  set start 0.1e-9
  set settle 4e-9
  set fast 0.5e-9
  set slow 5e-9
  set ramp [dict merge $fixture [list gate pu_h_n<3> from 3.3 to 0 out_level 0 pad_level 0 start $start \
      fast_end [expr {$start + $fast}] fast_window [expr {$start + $fast + $settle}] \
      fast_stop [expr {$start + $fast + $settle + 0.1e-9}] fast_step 2e-12 \
      slow_end [expr {$start + $slow}] slow_window [expr {$start + $slow + $settle}] \
      slow_stop [expr {$start + $slow + $settle + 0.1e-9}] slow_step 10e-12]]
  set measures {}
  foreach rate {fast slow} {
    foreach where {whole alone} { lappend measures ${rate}_${where}_start ${rate}_${where}_stop ${rate}_${where}_end }
  }
  set gate [lindex [run_decks [list [list "$cell PU_H_N\[3\] ramp $corner $netlist" \
      [render decks/study/gate_ramp.sp $ramp] $measures]]] 0]

  # Charge less the DC part, which scales with the ramp time
  foreach where {whole alone} {
    foreach rate {fast slow} time [list $fast $slow] {
      set raw [expr {[dict get $gate ${rate}_${where}_stop] - [dict get $gate ${rate}_${where}_start]}]
      set charge($rate) [expr {$raw - [dict get $gate ${rate}_${where}_end] * $settle}]
    }
    set gate_charge($where) [two_rate_charge $fast $charge(fast) $slow $charge(slow)]
  }
  set difference [expr {100.0 * ($gate_charge(alone) - $gate_charge(whole)) / $gate_charge(whole)}]
  lappend results [format "gate_charge PU_H_N\[3\] 3.3 V to 0 whole %.6g C alone %.6g C difference %+.3f %%" \
      $gate_charge(whole) $gate_charge(alone) $difference]
}

# ------------------------------------------------------------
# One pad's loop edges at the ring's external load
# ------------------------------------------------------------
set edges [dict merge $fixture {out_high 1.8 out_mid 0.9 out_low 0.36 out_upper 1.44 pad_mid 1.65 pad_load 2e-12
                                start 0.1e-9 rise_end 0.2667e-9 fall_start 20e-9 fall_end 20.1667e-9
                                step 5e-12 stop 40e-9}]
set loop [lindex [run_decks [list [list "$cell loop edges $corner $netlist" \
    [render decks/study/pad_loop_edges.sp $edges] \
    {out_to_pad_rise out_to_pad_fall out_to_in_rise out_to_in_fall in_rise_transition in_fall_transition}]]] 0]
set share [expr {3.0 * ([dict get $loop out_to_in_rise] + [dict get $loop out_to_in_fall])}]
foreach name {out_to_pad_rise out_to_pad_fall out_to_in_rise out_to_in_fall in_rise_transition in_fall_transition} {
  lappend results [format "%s %.6g ns" $name [expr {[dict get $loop $name] * 1e9}]]
}
lappend results [format "ring_pads_share 3 x (rise + fall) %.6g ns" [expr {$share * 1e9}]]

# ------------------------------------------------------------
# Report
# ------------------------------------------------------------
file mkdir build/study/$corner
set path build/study/$corner/$cell.$netlist.subnet.txt
set handle [open $path w]
puts $handle "# Sub-netlist and loop-edge figures of $cell at $corner on the $netlist netlist"
foreach line $results { puts $handle $line }
close $handle
puts [join $results \n]
puts "wrote $path"
