# ============================================================
# read_liberty.tcl  Time an inverter chain on written Liberty
# ============================================================

# Liberty files
set libraries {}
if {[info exists ::env(CUPRING_LIBS)]} {
  set libraries [regexp -all -inline {\S+} $::env(CUPRING_LIBS)]
}
if {[llength $libraries] == 0} {
  puts "Error: CUPRING_LIBS is unset or empty, set it to the Liberty files to read"
  exit 1
}
foreach library $libraries {
  read_liberty $library
}

# Design
read_verilog [file join [file dirname [info script]] inverter_chain.v]
link_design inverter_chain

# Constraints
# Pin the command units so the values below stay ns and pF whatever the
# Liberty time_unit is.
set_cmd_units -time ns -capacitance pF
create_clock -name virtual_clock -period 10
set_input_transition 0.1                       [get_ports a]
set_load             0.01                      [get_ports y]
set_input_delay      0 -clock virtual_clock    [get_ports a]
set_output_delay     0 -clock virtual_clock    [get_ports y]

# Report
report_checks -path_delay max -fields {slew cap input_pins} -digits 4

# Arrival at y
set arrival ""
set path_ends [find_timing_paths -path_delay max -to [get_ports y]]
if {[llength $path_ends] > 0} {
  set endpoint [lindex [get_property [lindex $path_ends 0] points] end]
  set arrival  [get_property $endpoint arrival]
}
if {![string is double -strict $arrival] || $arrival <= 0} {
  puts "Error: arrival time at y is not a positive number ('$arrival')"
  exit 1
}
puts "cupring: path delay = $arrival ns"
