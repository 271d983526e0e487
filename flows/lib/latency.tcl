# ============================================================
# latency.tcl  RC latency stage fitted to measured latencies
# ============================================================

# Fraction of its swing that a node of time constant tau reaches at t
# behind a 0-to-1 ramp of length T
proc ramp_response {t ramp tau} {
  if {$t <= $ramp} { return [expr {($t - $tau * (1.0 - exp(-$t / $tau))) / $ramp}] }
  return [expr {1.0 - $tau / $ramp * (exp($ramp / $tau) - 1.0) * exp(-$t / $tau)}]
}

# Delay of that node's half crossing after the ramp's, by bisection
proc half_delay {ramp tau} {
  set low 0.0
  set high [expr {$ramp + 50.0 * $tau}]
  for {set k 0} {$k < 100} {incr k} {
    set middle [expr {($low + $high) / 2}]
    if {[ramp_response $middle $ramp $tau] < 0.5} { set low $middle } else { set high $middle }
  }
  return [expr {$low - $ramp / 2}]
}

# Least-squares tau over {ramp latency} pairs: scanned from 0.1 to 10 ns in
# steps of 10 ps, then in steps of 1 ps around the best; returns tau and
# the rms error
proc fit_latency {pairs} {
  if {![llength $pairs]} { error "no latencies to fit" }
  set squares {{tau} {
    upvar 1 pairs pairs
    set sum 0.0
    foreach pair $pairs {
      lassign $pair ramp value
      set sum [expr {$sum + ([half_delay $ramp $tau] - $value) ** 2}]
    }
    return $sum
  }}
  set best {}
  foreach {from to step} {100e-12 10e-9 10e-12 {} {} 1e-12} {
    if {$from eq ""} {
      set from [expr {max(100e-12, [lindex $best 0] - 10e-12)}]
      set to [expr {[lindex $best 0] + 10e-12}]
    }
    set count [expr {int(round(($to - $from) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
      set tau [expr {$from + $k * $step}]
      set sum [apply $squares $tau]
      if {$best eq "" || $sum < [lindex $best 1]} { set best [list $tau $sum] }
    }
  }
  return [list [lindex $best 0] [expr {sqrt([lindex $best 1] / [llength $pairs])}]]
}

# Value of `name = value` in an ngspice listing; a missing one is an error
proc listing_value {listing name what} {
  if {![regexp -line "^$name\\s*=\\s*(\\S+)" $listing -> value] || ![string is double -strict $value]} {
    error "$what: no $name"
  }
  return $value
}

# ------------------------------------------------------------
# Threshold latency stage
# ------------------------------------------------------------
# The latch turns when its input passes a threshold of its swing, higher
# on a rise than on a fall, and its output then moves with a time
# constant of its own each way. V_L behind a ramp of length T therefore
# crosses half its swing (th_rise - 0.5) T + tau_rise ln 2 after the input
# does on a rise, and (0.5 - th_fall) T + tau_fall ln 2 on a fall.

# Fit over {edge ramp latency} triples, edge rise or fall: a least-squares
# line a edge, so at least two ramps an edge. Returns a dict of th_rise,
# th_fall (fractions of the input swing), tau_rise, tau_fall and the rms
# error over every latency.
proc fit_threshold_latency {points} {
  set fit {}
  set squares 0.0
  foreach edge {rise fall} {
    set xs {}
    set ys {}
    foreach point $points {
      lassign $point name ramp value
      if {$name ni {rise fall}} { error "latency edge '$name', expected rise or fall" }
      if {![string is double -strict $ramp] || ![string is double -strict $value] || $ramp < 0} {
        error "latency point {$point} is not a ramp and a latency"
      }
      if {$name eq $edge} {
        lappend xs $ramp
        lappend ys $value
      }
    }
    set n [llength $xs]
    set mean_x [expr {$n ? [::tcl::mathop::+ {*}$xs] / $n : 0.0}]
    set mean_y [expr {$n ? [::tcl::mathop::+ {*}$ys] / $n : 0.0}]
    set sxx 0.0
    set sxy 0.0
    foreach x $xs y $ys {
      set sxx [expr {$sxx + ($x - $mean_x) ** 2}]
      set sxy [expr {$sxy + ($x - $mean_x) * ($y - $mean_y)}]
    }
    if {$n < 2 || $sxx <= 0.0} { error "the $edge latencies need two ramps or more" }
    set slope [expr {$sxy / $sxx}]
    set offset [expr {$mean_y - $slope * $mean_x}]
    foreach x $xs y $ys { set squares [expr {$squares + ($offset + $slope * $x - $y) ** 2}] }
    set threshold [expr {$edge eq "rise" ? 0.5 + $slope : 0.5 - $slope}]
    set tau [expr {$offset / log(2)}]
    if {!($threshold > 0.0 && $threshold < 1.0)} {
      error [format "the %s threshold %.6g lies outside the input's swing" $edge $threshold]
    }
    if {!($tau > 0.0)} { error [format "the %s time constant %.6g s is not positive" $edge $tau] }
    dict set fit th_$edge $threshold
    dict set fit tau_$edge $tau
  }
  if {!([dict get $fit th_fall] < [dict get $fit th_rise])} {
    error [format "the fall threshold %.6g is not below the rise threshold %.6g" \
               [dict get $fit th_fall] [dict get $fit th_rise]]
  }
  dict set fit rms [expr {sqrt($squares / [llength $points])}]
  return $fit
}

# Table file of the fitted stage as a model of its own: out is V_L, driven
# from in by (C / tau) (target - V_L) into C, the target being out's high
# rail where in is past the threshold that V_L's side of half its swing
# selects (th_rise below half, th_fall above) and its low rail elsewhere.
# Every change of the target or of tau lies on grid points 1 uV apart.
proc write_threshold_latency {fit path in_swing out_swing farads corner} {
  lassign $in_swing in_low in_high
  lassign $out_swing low high
  set delta 1e-6
  set margin 0.5
  set mid [expr {($low + $high) / 2.0}]
  set rise_at [expr {$in_low + [dict get $fit th_rise] * ($in_high - $in_low)}]
  set fall_at [expr {$in_low + [dict get $fit th_fall] * ($in_high - $in_low)}]
  set in_grid [list [expr {$in_low - $margin}] [expr {$fall_at - $delta}] [expr {$fall_at + $delta}] \
                   [expr {$rise_at - $delta}] [expr {$rise_at + $delta}] [expr {$in_high + $margin}]]
  set out_grid [list [expr {$low - $margin}] $low [expr {$mid - $delta}] [expr {$mid + $delta}] $high \
                    [expr {$high + $margin}]]
  set values {}
  set charges {}
  foreach v $out_grid {
    lappend charges [expr {$farads * $v}]
    foreach u $in_grid {
      set threshold [expr {$v < $mid ? $rise_at : $fall_at}]
      set target [expr {$u > $threshold ? $high : $low}]
      set tau [dict get $fit [expr {$target > $v ? "tau_rise" : "tau_fall"}]]
      lappend values [expr {$farads / $tau * ($target - $v)}]
    }
  }
  set text "{\"format\": \"cupring-csm 1\",
 \"generator\": \"written by write_threshold_latency (flows/lib/latency.tcl): thresholds [dict get $fit th_rise] and [dict get $fit th_fall] of the input's swing, time constants [dict get $fit tau_rise] s and [dict get $fit tau_fall] s\",
 \"cell\": \"latency\", \"arc\": \"in-out\", \"corner\": \"$corner\",
 \"swings\": {\"in\": \[$in_low, $in_high\], \"out\": \[$low, $high\]},
 \"thresholds\": {\"delay_level\": 0.5, \"slew_low\": 0.2, \"slew_high\": 0.8},
 \"internal_nodes\": \[\],
 \"stages\": \[{\"node\": \"out\", \"fan_in\": \[\"in\"\],
   \"current\": {\"axes\": \[\"out\", \"in\"\], \"grids\": \[\[[join $out_grid {, }]\], \[[join $in_grid {, }]\]\], \"unit\": \"A\",
               \"values\": \[[join $values {, }]\]},
   \"charges\": \[{\"terminal\": \"out\", \"table\": {\"axes\": \[\"out\"\], \"grids\": \[\[[join $out_grid {, }]\]\], \"unit\": \"C\",
               \"values\": \[[join $charges {, }]\]}}\]}\],
 \"input_charge\": {\"terminal\": \"in\", \"table\": {\"axes\": \[\"in\"\], \"grids\": \[\[[lindex $in_grid 0], [lindex $in_grid end]\]\], \"unit\": \"C\",
                  \"values\": \[0.0, 0.0\]}},
 \"latency\": {\"node\": \"\", \"capacitance\": 0.0},
 \"charges_held\": \[\"Q_out: the stage's own [expr {$farads}] F\"\], \"supplies\": \[\], \"deck_hashes\": {}}"
  file mkdir [file dirname $path]
  set handle [open $path w]
  puts $handle $text
  close $handle
  return $path
}
