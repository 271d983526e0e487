# ============================================================
# test_latency_fit.tcl  Latency stages of the structure study
# ============================================================
# usage: cupring tests/test_latency_fit.tcl (from the repository root)

source flows/lib/latency.tcl
source tests/support.tcl

proc expect_near {what got want within} {
  if {abs($got - $want) > $within} {
    puts "FAIL $what: got $got, want $want within $within"
    incr ::failures
  }
}

# By hand
# A step crosses half at tau ln 2; a ramp of 100 tau, after tau
# (1 - 0.01 (1 - exp(-50)) ...) within 0.01 tau of tau; at t = tau in a
# 2-tau ramp, (tau - tau (1 - 1/e)) / 2tau = 0.18394.
expect_near "step" [half_delay 1e-15 1e-9] [expr {1e-9 * log(2)}] 1e-15
expect_near "long ramp" [half_delay 100e-9 1e-9] 1e-9 1e-11
expect_near "ramp response" [ramp_response 1e-9 2e-9 1e-9] 0.18394 1e-5
expect_near "after the ramp" [ramp_response 3e-9 1e-9 1e-9] [expr {1 - (exp(1) - 1) * exp(-3)}] 1e-12

# Fit
# Latencies made from a 1.234 ns stage at three ramps come back exactly;
# unequal latencies in both orders give the same fit.
set pairs {}
foreach ramp {1e-11 1e-9 3e-9} { lappend pairs [list $ramp [half_delay $ramp 1.234e-9]] }
lassign [fit_latency $pairs] tau rms
expect_near "fitted tau" $tau 1.234e-9 0.5e-12
expect_near "fitted rms" $rms 0 1e-13
lassign [fit_latency {{1e-9 1.0e-9} {1e-9 1.4e-9}}] forward
lassign [fit_latency {{1e-9 1.4e-9} {1e-9 1.0e-9}}] backward
expect "order" $forward $backward
expect_near "mean fit" [half_delay 1e-9 $forward] 1.2e-9 1e-12
expect_error "no latencies" {fit_latency {}} "no latencies to fit"

# Listing
set listing "hi_rise_0           =  1.343413e-09 targ=  1.4e-09 trig=  5.8e-11\nlo_fall_0 = garbled\n"
expect "listing value" [listing_value $listing hi_rise_0 run.log] 1.343413e-09
expect_error "garbled value" {listing_value $listing lo_fall_0 run.log} "run.log: no lo_fall_0"
expect_error "missing value" {listing_value $listing hi_rise_1 run.log} "run.log: no hi_rise_1"

# Threshold latency stage
# Latencies computed in closed form from thresholds 0.6 and 0.3 and time constants 1.9
# and 1.8 ns at three ramps each come back exactly, in either order.
proc made {th_rise th_fall tau_rise tau_fall {rise_ramps {1e-11 1.2e-9 2.5e-9}}} {
  set points {}
  foreach ramp $rise_ramps { lappend points [list rise $ramp [expr {($th_rise - 0.5) * $ramp + $tau_rise * log(2)}]] }
  foreach ramp {1e-11 1.2e-9 2.5e-9} {
    lappend points [list fall $ramp [expr {(0.5 - $th_fall) * $ramp + $tau_fall * log(2)}]]
  }
  return $points
}
set points [made 0.6 0.3 1.9e-9 1.8e-9]
set fit [fit_threshold_latency $points]
expect_near "rise threshold" [dict get $fit th_rise] 0.6 1e-9
expect_near "fall threshold" [dict get $fit th_fall] 0.3 1e-9
expect_near "rise tau" [dict get $fit tau_rise] 1.9e-9 1e-18
expect_near "fall tau" [dict get $fit tau_fall] 1.8e-9 1e-18
expect_near "exact rms" [dict get $fit rms] 0 1e-18
expect "reversed order" [fit_threshold_latency [lreverse $points]] $fit
set bent [lreplace $points 1 1 [list rise 1.2e-9 [expr {[lindex $points 1 2] + 30e-12}]]]
set rms [dict get [fit_threshold_latency $bent] rms]
# A line's residuals after one point moves by e sum to e^2 (1 - h) in
# squares, h = 1/3 + (x - mean)^2 / sum (x - mean)^2 of the moved point
set mean [expr {(1e-11 + 1.2e-9 + 2.5e-9) / 3.0}]
set spread [expr {(1e-11 - $mean) ** 2 + (1.2e-9 - $mean) ** 2 + (2.5e-9 - $mean) ** 2}]
set h [expr {1.0 / 3.0 + (1.2e-9 - $mean) ** 2 / $spread}]
expect_near "rms of a bent rise" $rms [expr {sqrt(30e-12 ** 2 * (1.0 - $h) / 6.0)}] 1e-16
expect "bent reversed" [fit_threshold_latency [lreverse $bent]] [fit_threshold_latency $bent]

# Just inside and just past each limit
expect_error "rise threshold past 1" {fit_threshold_latency [made 1.0005 0.3 1.9e-9 1.8e-9]} "the rise threshold 1.0005 lies outside*"
expect "rise threshold inside 1" [expr {[dict get [fit_threshold_latency [made 0.9995 0.3 1.9e-9 1.8e-9]] th_rise] < 1}] 1
expect_error "fall threshold past 0" {fit_threshold_latency [made 0.6 -0.0005 1.9e-9 1.8e-9]} "the fall threshold -0.0005 lies outside*"
expect_error "fall not below rise" {fit_threshold_latency [made 0.4 0.4 1.9e-9 1.8e-9]} "the fall threshold 0.4 is not below*"
expect "fall just below rise" [catch {fit_threshold_latency [made 0.4 0.3999 1.9e-9 1.8e-9]}] 0
expect_error "time constant not positive" {fit_threshold_latency [made 0.6 0.3 -1e-12 1.8e-9]} "the rise time constant*not positive"

# Missing or garbled points
expect_error "one rise ramp" {fit_threshold_latency [made 0.6 0.3 1.9e-9 1.8e-9 {1e-9}]} "the rise latencies need two ramps or more"
expect_error "same rise ramp twice" {fit_threshold_latency [made 0.6 0.3 1.9e-9 1.8e-9 {1e-9 1e-9}]} "the rise latencies need*"
expect_error "edge name" {fit_threshold_latency {{up 1e-9 1e-9}}} "latency edge 'up', expected rise or fall"
expect_error "garbled latency" {fit_threshold_latency {{rise 1e-9 soon}}} "latency point*is not a ramp and a latency"

# Played in the solver at a 1 ps step, the written stage gives the made
# latencies within 2 ps on both edges at every ramp
set path [write_threshold_latency $fit build/test-runs/latency_fit/threshold.csm.json {0 1.8} {0 3.3} 10e-12 tt]
foreach ramp {1e-11 1.2e-9 2.5e-9} {
  set hold 15e-9
  set t2 [expr {$hold + $ramp}]
  set t3 [expr {$t2 + $hold}]
  set t4 [expr {$t3 + $ramp}]
  set figures [solve_circuit "latency $ramp" -step 1e-12 -stop [expr {$t4 + $hold}] \
      -elements [list [list source in [list 0 0 $hold 0 $t2 1.8 $t3 1.8 $t4 0]] [list csm lat $path {in in out out}]] \
      -measures {{delay rise in rise out rise} {delay fall in fall out fall}}]
  expect_near "played rise at $ramp" [dict get $figures rise] [expr {0.1 * $ramp + 1.9e-9 * log(2)}] 2e-12
  expect_near "played fall at $ramp" [dict get $figures fall] [expr {0.2 * $ramp + 1.8e-9 * log(2)}] 2e-12
}

if {$failures} { error "$failures failures" }
puts "all latency fit checks passed"
