# ============================================================
# support.tcl  Checks shared by the Tcl tests
# ============================================================

set failures 0

proc expect {what got want} {
  if {$got ne $want} {
    puts "FAIL $what: got {$got}, want {$want}"
    incr ::failures
  }
}

proc expect_error {what script pattern} {
  if {![catch {uplevel 1 $script} message]} {
    puts "FAIL $what: no error"
    incr ::failures
  } elseif {![string match $pattern $message]} {
    puts "FAIL $what: error {$message} does not match {$pattern}"
    incr ::failures
  }
}
