# ============================================================
# test_solver_command.tcl  solve_circuit from a flow script
# ============================================================
# usage: cupring tests/test_solver_command.tcl (from the repository root)

source tests/support.tcl
set out build/test-runs/solver_command
file delete -force $out

# RC step by hand
# A 1 ps ramp into 1 kohm and 1 pF: after the ramp a = 1 - k exp(-t/tau)
# with k = (tau/T)(exp(T/tau) - 1) = 1.00050017, so a crosses 0.5 V at
# tau ln 2k = 693.6472 ps and the input at 0.5 ps; 20 % to 80 % takes
# tau ln 4 = 1386.2944 ps.
set rc {
  {source in {0 0 1e-12 1}}
  {resistor in a 1e3}
  {capacitor a 0 1e-12}
}
set figures [solve_circuit rc -elements $rc -step 1e-12 -stop 5e-9 -initial {a 0} \
                 -swings {in {0 1} a {0 1}} -thresholds {0.5 0.2 0.8} \
                 -measures {{delay delay_a in rise a rise} {slew slew_a a rise}} \
                 -waveforms $out/rc.csv]
proc expect_near {what got want within} {
  if {abs($got - $want) > $within} {
    puts "FAIL $what: got $got, want $want within $within"
    incr ::failures
  }
}
expect_near "rc delay" [expr {[dict get $figures delay_a] * 1e12}] 693.1472 0.001
expect_near "rc slew" [expr {[dict get $figures slew_a] * 1e12}] 1386.2944 0.001
expect "rc steps" [dict get $figures steps] 5000
expect "rc charge" [format %.6f [expr {[dict get $figures charge_in] * 1e12}]] \
    [format %.6f [expr {1.0 - 1.00050017 * exp(-5.0)}]]
set file [open $out/rc.csv]
expect "waveform header" [gets $file] "time,a,in"
close $file

# CSM levels from the model
# The linear chain's in and out swing 0 to 1 V with the delay at 50 %.
set chain {
  {source a {0 0 1e-12 1}}
  {csm u1 tests/cases/solver/linear_chain.csm.json {in a out y}}
  {capacitor y 0 100e-15}
}
set figures [solve_circuit chain -elements $chain -step 0.1e-12 -stop 500e-12 \
                 -initial {y 0 u1/x1 0 u1/x2 0} -measures {{delay d a rise y rise}}]
set delay [expr {[dict get $figures d] * 1e12}]
if {$delay < 20 || $delay > 200} { puts "FAIL chain delay $delay ps"; incr failures }

# Table file summary
set model [csm_model tests/cases/solver/linear_chain.csm.json]
expect "model cell" [dict get $model cell] linear_chain
expect "model in swing" [dict get $model swings in] {0 1}
expect "model nodes" [dict get $model internal_nodes] {x1 x2}
expect "model stages" [dict get $model stages] 4
expect "model slew levels" "[dict get $model slew_low] [dict get $model slew_high]" "0.2 0.8"
expect_error "model missing" {csm_model tests/cases/solver/none.csm.json} "*none.csm.json*"
expect_error "model usage" {csm_model} "usage: csm_model FILE"

# Garbled cases
expect_error "unknown element" {solve_circuit bad -elements {{inductor a 0 1e-9}} -step 1e-12 -stop 1e-9} \
    "solve_circuit bad element 1 {inductor a 0 1e-9}: expected*"
expect_error "garbled value" {solve_circuit bad -elements {{resistor a 0 1k}} -step 1e-12 -stop 1e-9} \
    "*1k is not a number"
expect_error "missing step" {solve_circuit bad -elements $rc -stop 1e-9} "solve_circuit bad: missing -step*"
expect_error "unknown option" {solve_circuit bad -elements $rc -step 1e-12 -stop 1e-9 -tol 1} \
    "solve_circuit bad: unknown option -tol*"
expect_error "waveforms outside build" \
    {solve_circuit bad -elements $rc -step 1e-12 -stop 1e-9 -initial {a 0} -waveforms /tmp/rc.csv} \
    "solve_circuit bad: waveforms go under build/*"
expect_error "no crossing" \
    {solve_circuit bad -elements $rc -step 1e-12 -stop 1e-10 -initial {a 0} -swings {in {0 1} a {0 1}} \
         -thresholds {0.5 0.2 0.8} -measures {{delay d in rise a rise}}} \
    "solve_circuit bad measure {delay d in rise a rise}: output does not cross its delay level"
expect_error "no swing" \
    {solve_circuit bad -elements $rc -step 1e-12 -stop 1e-9 -initial {a 0} -thresholds {0.5 0.2 0.8} \
         -measures {{slew s a rise}}} \
    "solve_circuit bad measure {slew s a rise}: no swing for a*"
expect_error "missing model" \
    {solve_circuit bad -elements {{csm u1 tests/cases/solver/none.csm.json {in a out y}}} -step 1e-12 -stop 1e-9} \
    "*none.csm.json*"

if {$failures} { error "$failures failures" }
puts "all solver command checks passed"
