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
