# ============================================================
# solve_edge.tcl  One CSM's rising and falling edge in the solver
# ============================================================
# usage: cupring flows/solve_edge.tcl MODEL SENSE LOAD SLEW HOLD ?STEP?
# MODEL is a CSM table file, SENSE positive_unate or negative_unate, LOAD
# the capacitor on out in farads, SLEW the input's slew in seconds by the
# model's thresholds, HOLD the time each input level is held, STEP the
# solver's fixed step (default 1 ps). Waveforms go to build/solver/.

if {$argc < 5} { error "usage: cupring flows/solve_edge.tcl MODEL SENSE LOAD SLEW HOLD ?STEP?" }
lassign $argv path sense load slew hold step
if {$step eq ""} { set step 1e-12 }
if {$sense ni {positive_unate negative_unate}} { error "sense $sense, expected positive_unate or negative_unate" }

set model [csm_model $path]
set name  "[dict get $model cell].[dict get $model arc].[dict get $model corner]"
lassign [dict get $model swings in] low high
set ramp  [expr {$slew / ([dict get $model slew_high] - [dict get $model slew_low])}]

# Input pulse
set t1 $hold
set t2 [expr {$t1 + $ramp}]
set t3 [expr {$t2 + $hold}]
set t4 [expr {$t3 + $ramp}]
set stop [expr {$t4 + $hold}]
set elements [list \
    [list source in [list 0 $low $t1 $low $t2 $high $t3 $high $t4 $low]] \
    [list csm dut $path {in in out out}] \
    [list capacitor out 0 $load]]

# Measures
set first  [expr {$sense eq "positive_unate" ? "rise" : "fall"}]
set second [expr {$sense eq "positive_unate" ? "fall" : "rise"}]
set measures [list \
    [list delay delay_$first in rise out $first] \
    [list slew slew_$first out $first] \
    [list delay delay_$second in fall out $second] \
    [list slew slew_$second out $second]]

set figures [solve_circuit $name -elements $elements -step $step -stop $stop -measures $measures \
                 -waveforms build/solver/$name.csv]
puts [format "%s into %s F at %s s slew: delay %s %s ps, %s %s ps; slew %s ps, %s ps; %s s in the solver" \
          $name $load $slew \
          $first  [format %.3f [expr {[dict get $figures delay_$first] * 1e12}]] \
          $second [format %.3f [expr {[dict get $figures delay_$second] * 1e12}]] \
          [format %.3f [expr {[dict get $figures slew_$first] * 1e12}]] \
          [format %.3f [expr {[dict get $figures slew_$second] * 1e12}]] \
          [dict get $figures seconds]]
