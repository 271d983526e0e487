# ============================================================
# study_structure.tcl  A CSM of OUT to PAD at the sample corners
# ============================================================
# usage: cupring flows/study_structure.tcl MODEL ?LATENCY_LISTING? ?PIN_SWING?
# Plays a table file of OUT to PAD in the solver at the four corners of the
# tt sample grid (slews 0.01 and 1.5 ns, external loads 0.009995 and
# 14.462485 pF on PAD), one rising and one falling OUT edge each, at a 1 ps
# step, and prints delays and slews by the model's thresholds. Given the
# listing of decks/study_latency.sp, a threshold latency stage fitted to
# the latch's latencies is chained ahead of the model. PIN_SWING, the low and
# high volts of OUT, is given when the model's in is held inside the pad
# (add_csm_input); the latency stage then maps OUT onto the model's swing.
# Not run in CI.

if {$argc < 1} { error "usage: cupring flows/study_structure.tcl MODEL ?LATENCY_LISTING? ?PIN_SWING?" }
set path [lindex $argv 0]
set model [csm_model $path]
lassign [dict get $model swings in] model_low model_high
lassign [expr {$argc > 2 ? [lindex $argv 2] : [dict get $model swings in]}] low high
set share [expr {[dict get $model slew_high] - [dict get $model slew_low]}]
set hold 15e-9
set slews {0.01e-9 0.76e-9 1.5e-9}

source [file dirname [info script]]/lib/latency.tcl

# Latency stage
# The latch output that turns a segment on moves last on each edge (DRVHI_H
# on a rise, DRVLO_H_N on a fall); the threshold stage of flows/lib is
# fitted to those six latencies, OUT's swing in and the model's in out.
set chain {}
if {$argc > 1} {
  set file [open [lindex $argv 1]]
  set listing [read $file]
  close $file
  set measured {}
  foreach k {0 1 2} {
    set ramp [expr {[lindex $slews $k] / $share}]
    lappend measured [list rise $ramp [listing_value $listing hi_rise_$k [lindex $argv 1]]]
    lappend measured [list fall $ramp [listing_value $listing lo_fall_$k [lindex $argv 1]]]
  }
  set fit [fit_threshold_latency $measured]
  puts [format "latency stage: thresholds %.4f and %.4f of OUT's swing, tau %.1f ps and %.1f ps, rms error %.1f ps over %d latencies" \
            [dict get $fit th_rise] [dict get $fit th_fall] [expr {[dict get $fit tau_rise] * 1e12}] \
            [expr {[dict get $fit tau_fall] * 1e12}] [expr {[dict get $fit rms] * 1e12}] [llength $measured]]
  set latency [write_threshold_latency $fit build/study/latency.csm.json [list $low $high] \
                   [list $model_low $model_high] 10e-12 [dict get $model corner]]
  set chain [list [list csm latency $latency {in in out lat}]]
}

# Corners
puts [format "%-8s %-12s %10s %10s %10s %10s" slew_ns load_pf rise_ps fall_ps rise_tr_ps fall_tr_ps]
foreach slew {0.01e-9 1.5e-9} {
  foreach load {0.009995e-12 14.462485e-12} {
    set ramp [expr {$slew / $share}]
    set t2 [expr {$hold + $ramp}]
    set t3 [expr {$t2 + $hold}]
    set t4 [expr {$t3 + $ramp}]
    set driven [expr {$chain eq "" ? "in" : "lat"}]
    set elements [concat [list [list source in [list 0 $low $hold $low $t2 $high $t3 $high $t4 $low]]] $chain \
                      [list [list csm dut $path [list in $driven out out]] [list capacitor out 0 $load]]]
    set figures [solve_circuit "OUT-PAD $slew $load" -elements $elements -step 1e-12 \
                     -stop [expr {$t4 + $hold}] -swings [list in [list $low $high]] \
                     -measures {{delay rise in rise out rise} {delay fall in fall out fall}
                                {slew rise_tr out rise} {slew fall_tr out fall}}]
    set row {}
    foreach key {rise fall rise_tr fall_tr} { lappend row [format %.1f [expr {[dict get $figures $key] * 1e12}]] }
    puts [format "%-8s %-12s %10s %10s %10s %10s" [format %g [expr {$slew * 1e9}]] [format %g [expr {$load * 1e12}]] {*}$row]
  }
}
