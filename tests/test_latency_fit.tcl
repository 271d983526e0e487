# ============================================================
# test_latency_fit.tcl  RC latency stage of the structure study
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

if {$failures} { error "$failures failures" }
puts "all latency fit checks passed"
